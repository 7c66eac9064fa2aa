// Row filler of 2 sites: rails and bias lines only.
module fill_2 ();
endmodule
