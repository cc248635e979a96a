// {{ n }} inverters in parallel (rendered by guardbandwatch.signoff). In parallel,
// not in a chain, so that opt cannot remove double inversions.
module gbw_top (a, y);
  input [{{ n - 1 }}:0] a;
  output [{{ n - 1 }}:0] y;
{% for i in range(n) %}
  assign y[{{ i }}] = ~a[{{ i }}];
{% endfor %}
endmodule
