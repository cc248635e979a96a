// {{ stages }} stage(s) of {{ cell }}, {{ in_pin }} -> {{ out_pin }}, for OpenSTA
// (rendered by guardbandwatch.signoff). Side inputs are top ports held by set_case_analysis.
module gbw_top (gbw_in, gbw_out{% for p in side_pins %}, gbw_tie_{{ p }}{% endfor %});
  input gbw_in;
  output gbw_out;
{% for p in side_pins %}
  input gbw_tie_{{ p }};
{% endfor %}
{% for i in range(1, stages) %}
  wire gbw_n{{ i }};
{% endfor %}
{% for i in range(stages) %}
  {{ cell }} u{{ i }} (.{{ in_pin }}({{ "gbw_in" if i == 0 else "gbw_n" ~ i }}), .{{ out_pin }}({{ "gbw_out" if i == stages - 1 else "gbw_n" ~ (i + 1) }}){% for p in side_pins %}, .{{ p }}(gbw_tie_{{ p }}){% endfor %});
{% endfor %}
endmodule
