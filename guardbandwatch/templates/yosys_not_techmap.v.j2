// Techmap $_NOT_ -> {{ cell }} ({{ out_pin }} = {{ function }} in the Liberty)
// (rendered by guardbandwatch.signoff from the Liberty function).
module \$_NOT_ (A, Y);
  input A;
  output Y;
  {{ cell }} _TECHMAP_REPLACE_ (.{{ in_pin }}(A), .{{ out_pin }}(Y));
endmodule
