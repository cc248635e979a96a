// Combinational logic for abc -liberty (rendered by guardbandwatch.signoff.yosys_abc_map).
// Each output is one NOT, NAND2, NOR2 or AND4 of its own primary inputs (no input shared, so
// ABC has no common logic to restructure: its best cover is one library cell per output), and
// y_buf is a buffered input (a wire to ABC; the buffer cell is inserted after it, insbuf).
module gbw_top (a, b, c, d, e, f, g, h, i, j, y_not, y_nand, y_nor, y_and4, y_buf);
  input a, b, c, d, e, f, g, h, i, j;
  output y_not, y_nand, y_nor, y_and4, y_buf;
  assign y_not = ~a;
  assign y_nand = ~(b & c);
  assign y_nor = ~(d | e);
  assign y_and4 = f & g & h & i;
  assign y_buf = j;
endmodule
