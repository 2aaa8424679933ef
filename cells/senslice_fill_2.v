module senslice_fill_2 ();
endmodule
