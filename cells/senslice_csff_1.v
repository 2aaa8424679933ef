module senslice_csff_1 (input D, input CK, output reg Q);
  always @(posedge CK)
    Q <= D;
endmodule
