/* {{ name }}: written by guardbandwatch from its own ngspice runs.
 * {{ provenance_title }}: what these numbers were computed from (compare reads it back)
{% for line in provenance %}
 *   {{ line }}
{% endfor %}
{% for line in notes %}
 * {{ line }}
{% endfor %}
 */
library ("{{ name }}") {
    technology ("cmos");
    comment : "{{ comment }}";
    delay_model : {{ q(hdr.attrs.delay_model) }};
    time_unit : {{ q(hdr.attrs.time_unit) }};
    voltage_unit : {{ q(hdr.attrs.voltage_unit) }};
    current_unit : {{ q(hdr.attrs.current_unit) }};
    leakage_power_unit : {{ q(hdr.attrs.leakage_power_unit) }};
    pulling_resistance_unit : {{ q(hdr.attrs.pulling_resistance_unit) }};
    capacitive_load_unit ({{ hdr.capacitive_load_unit[0] }}, "{{ hdr.capacitive_load_unit[1] }}");
{% for k in threshold_attrs %}
    {{ k }} : {{ hdr.attrs[k] }};
{% endfor %}
    nom_process : {{ hdr.attrs.nom_process }};
    nom_temperature : {{ temp_c }};
    nom_voltage : {{ vdd_v }};
    default_operating_conditions : "{{ opcond }}";
    operating_conditions ("{{ opcond }}") {
        process : {{ hdr.attrs.nom_process }};
        temperature : {{ temp_c }};
        voltage : {{ vdd_v }};
    }
    voltage_map ("VPWR", {{ vdd_v }});
    voltage_map ("VPB", {{ vdd_v }});
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
{% for t in templates %}
    lu_table_template ("{{ t.name }}") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("{{ t.index_1 }}");
        index_2 ("{{ t.index_2 }}");
    }
{% endfor %}
{% for c in cells %}

    cell ("{{ c.name }}") {
{% if c.area is not none %}
{% if c.area_note %}
        /* area {{ c.area_note }} */
{% endif %}
        area : {{ c.area }};
{% else %}
        /* no kit layout, so no area: not for synthesis to pick (ABC would take a missing area as 1) */
        dont_use : true;
{% endif %}
{% for pg, type in c.pg_pins %}
        pg_pin ("{{ pg }}") {
            pg_type : {{ type }};
            voltage_name : "{{ pg }}";
        }
{% endfor %}
{% for p in c.inputs %}
        pin ("{{ p.name }}") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : {{ p.capacitance }};
            rise_capacitance : {{ p.rise_capacitance }};
            fall_capacitance : {{ p.fall_capacitance }};
        }
{% endfor %}
{% for p in c.outputs %}
        pin ("{{ p.name }}") {
            direction : output;
            function : "{{ p.function }}";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
{% if p.max_transition is not none %}
            max_transition : {{ p.max_transition }};
            max_capacitance : {{ p.max_capacitance }};
{% endif %}
{% for t in p.timings %}
            timing () {
                related_pin : "{{ t.related_pin }}";
                timing_sense : {{ t.timing_sense }};
                timing_type : combinational;
{% if t.when %}
                when : "{{ t.when }}";
{% endif %}
{% for tab in t.tables %}
                {{ tab.name }} ("{{ tab.template }}") {
                    index_1 ("{{ tab.index_1 }}");
                    index_2 ("{{ tab.index_2 }}");
                    values ({% for row in tab.rows %}"{{ row }}"{% if not loop.last %}, \
                            {% endif %}{% endfor %});
                }
{% endfor %}
            }
{% endfor %}
        }
{% endfor %}
    }
{% endfor %}
}
