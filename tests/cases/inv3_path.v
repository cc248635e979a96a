// Three gbw_inv_1 in series: a timing path for tests/test_independent.py (checks.path_check on
// the committed sample Liberty, which holds gbw_inv_1 only). Read by guardbandwatch.signoff.read_path.
module gbw_inv3_path (gbw_in, gbw_out);
  input gbw_in;
  output gbw_out;
  wire gbw_n1;
  wire gbw_n2;

  gbw_inv_1 u1 (.A(gbw_in), .Y(gbw_n1));
  gbw_inv_1 u2 (.A(gbw_n1), .Y(gbw_n2));
  gbw_inv_1 u3 (.A(gbw_n2), .Y(gbw_out));
endmodule
