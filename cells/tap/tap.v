// Well ties and bias decoupling.
module tap ();
endmodule
