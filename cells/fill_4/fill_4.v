// Row filler of 4 sites: rails and bias lines only.
module fill_4 ();
endmodule
