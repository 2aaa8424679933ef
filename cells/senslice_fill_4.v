module senslice_fill_4 ();
endmodule
