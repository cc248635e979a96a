// Six-cell timing path for OpenSTA (committed; read by guardbandwatch.signoff.read_path):
//   gbw_in -> gbw_inv_1 A->Y -> gbw_nand2_1 A->Y -> gbw_nor2_1 A->Y -> gbw_and4_1 A->X
//          -> gbw_stbuf_1 A->X -> gbw_inv_2 A->Y -> gbw_out
// Side inputs are top-level ports held by set_case_analysis in the SDC (mixed_path_*.sdc):
// NAND2 B = 1, NOR2 B = 0, AND4 B = C = D = 1 (each the non-controlling value).
// Hand-written structural Verilog, named port connections only.
module gbw_mixed_path (gbw_in, gbw_out, gbw_nand_b, gbw_nor_b, gbw_and_b, gbw_and_c, gbw_and_d);
  input gbw_in;
  output gbw_out;
  input gbw_nand_b;
  input gbw_nor_b;
  input gbw_and_b;
  input gbw_and_c;
  input gbw_and_d;
  wire gbw_n1;
  wire gbw_n2;
  wire gbw_n3;
  wire gbw_n4;
  wire gbw_n5;

  gbw_inv_1   u1_inv   (.A(gbw_in), .Y(gbw_n1));
  gbw_nand2_1 u2_nand2 (.A(gbw_n1), .B(gbw_nand_b), .Y(gbw_n2));
  gbw_nor2_1  u3_nor2  (.A(gbw_n2), .B(gbw_nor_b), .Y(gbw_n3));
  gbw_and4_1  u4_and4  (.A(gbw_n3), .B(gbw_and_b), .C(gbw_and_c), .D(gbw_and_d), .X(gbw_n4));
  gbw_stbuf_1 u5_stbuf (.A(gbw_n4), .X(gbw_n5));
  gbw_inv_2   u6_inv   (.A(gbw_n5), .Y(gbw_out));
endmodule
