module senslice_fill_1 ();
endmodule
