// Row filler of 3 sites: rails and bias lines only.
module fill_3 ();
endmodule
