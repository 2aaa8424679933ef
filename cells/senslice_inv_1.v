module senslice_inv_1 (input A, output Y);
  assign Y = ~A;
endmodule
