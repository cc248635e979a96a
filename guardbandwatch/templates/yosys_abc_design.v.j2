// NOT and NAND logic for abc -liberty (rendered by guardbandwatch.signoff).
module gbw_top (a, b, c, y, z);
  input a, b, c;
  output y, z;
  assign y = ~(a & b);
  assign z = ~c;
endmodule
