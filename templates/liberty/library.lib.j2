{# ------------------------------------------------------------------------- #}
{# library.lib.j2: one Liberty library for a kit and corner                  #}
{# ------------------------------------------------------------------------- #}
{% macro table2(name, template, item) %}
{{ name }} ("{{ template }}") {
    index_1 ("{{ item.index_1 | join(", ") }}");
    index_2 ("{{ item.index_2 | join(", ") }}");
    values ({% for row in item.rows %}"{{ row | join(", ") }}"{% if not loop.last %}, \
            {% endif %}{% endfor %});
}
{% endmacro %}
{% macro table1(name, template, item) %}
{{ name }} ("{{ template }}") {
    index_1 ("{{ item.index_1 | join(", ") }}");
    values ("{{ item.entries | join(", ") }}");
}
{% endmacro %}
/* {{ banner }} */
library ("{{ library }}") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "{{ header.time_unit }}";
    voltage_unit : "{{ header.voltage_unit }}";
    current_unit : "{{ header.current_unit }}";
    leakage_power_unit : "{{ header.leakage_power_unit }}";
    pulling_resistance_unit : "{{ header.pulling_resistance_unit }}";
    capacitive_load_unit ({{ header.capacitive_load_unit[0] }}, "{{ header.capacitive_load_unit[1] }}");
    default_max_transition : {{ max_transition }};
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_inout_pin_cap : 0.0;
    default_fanout_load : 1.0;
    default_cell_leakage_power : 0.0;
    default_leakage_power_density : 0.0;
    input_threshold_pct_rise : {{ header.input_threshold_pct_rise }};
    input_threshold_pct_fall : {{ header.input_threshold_pct_fall }};
    output_threshold_pct_rise : {{ header.output_threshold_pct_rise }};
    output_threshold_pct_fall : {{ header.output_threshold_pct_fall }};
    slew_lower_threshold_pct_rise : {{ header.slew_lower_threshold_pct_rise }};
    slew_lower_threshold_pct_fall : {{ header.slew_lower_threshold_pct_fall }};
    slew_upper_threshold_pct_rise : {{ header.slew_upper_threshold_pct_rise }};
    slew_upper_threshold_pct_fall : {{ header.slew_upper_threshold_pct_fall }};
    slew_derate_from_library : {{ header.slew_derate_from_library }};
    nom_process : 1.0;
    nom_voltage : {{ corner.vdd }};
    nom_temperature : {{ corner.temp }};
    operating_conditions ("{{ corner.name }}") {
        process : 1.0;
        voltage : {{ corner.vdd }};
        temperature : {{ corner.temp }};
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "{{ corner.name }}";
{% for name, value in voltage_map %}
    voltage_map ("{{ name }}", {{ value }});
{% endfor %}
{% for template in templates %}
    {{ template.kind }} ("{{ template.name }}") {
        variable_1 : "{{ template.variable_1 }}";
        index_1 ("{{ template.index_1 | join(", ") }}");
{% if template.variable_2 %}
        variable_2 : "{{ template.variable_2 }}";
        index_2 ("{{ template.index_2 | join(", ") }}");
{% endif %}
    }
{% endfor %}
{% if waveform %}
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "{{ waveform.name }}";
        index_1 ("{{ waveform.index_1 | join(", ") }}");
        index_2 ("{{ waveform.index_2 | join(", ") }}");
        values ({% for row in waveform.rows %}"{{ row | join(", ") }}"{% if not loop.last %}, {% endif %}{% endfor %});
    }
{% endif %}
{% for cell in cells %}

    cell ("{{ cell.name }}") {
        area : {{ cell.area }};
        cell_footprint : "{{ cell.footprint }}";
        cell_leakage_power : {{ cell.leakage_mean }};
{% for item in cell.leakage %}
        leakage_power () {
            value : {{ item.value }};
            when : "{{ item.when }}";
        }
{% endfor %}
{% if cell.ff %}
        ff ("{{ cell.ff.state }}", "{{ cell.ff.inverted }}") {
            clear : "{{ cell.ff["clear"] }}";
            clocked_on : "{{ cell.ff.clocked_on }}";
            next_state : "{{ cell.ff.next_state }}";
        }
{% endif %}
{% for pg in cell.pg_pins %}
        pg_pin ("{{ pg.name }}") {
            pg_type : "{{ pg.type }}";
            voltage_name : "{{ pg.voltage }}";
{% if pg.bias %}
            related_bias_pin : "{{ pg.bias }}";
{% else %}
            physical_connection : "device_layer";
{% endif %}
        }
{% endfor %}
{% for pin in cell.inputs %}
        pin ("{{ pin.name }}") {
            direction : "input";
{% if pin.clock | default(false) %}
            clock : "true";
{% endif %}
            capacitance : {{ pin.capacitance }};
            rise_capacitance : {{ pin.rise_capacitance }};
            fall_capacitance : {{ pin.fall_capacitance }};
            rise_capacitance_range ({{ pin.rise_range }});
            fall_capacitance_range ({{ pin.fall_range }});
            max_transition : {{ max_transition }};
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
{% if pin.receiver %}
            receiver_capacitance () {
{% for name, item in pin.receiver.items() %}
                {{ table1(name, pin.receiver_template, item) | indent(16) }}
{% endfor %}
            }
{% endif %}
{% for power in pin.power | default([]) %}
            internal_power () {
{% for name, item in power.tables.items() %}
                {{ table1(name, item.template, item) | indent(16) }}
{% endfor %}
            }
{% endfor %}
{% for check in pin.checks | default([]) %}
            timing () {
{% if check.note %}
                /* {{ check.note }} */
{% endif %}
                related_pin : "{{ check.related }}";
                timing_type : "{{ check.kind }}";
{% for name, item in check.tables.items() %}
{% if item.index_2 is defined %}
                {{ table2(name, item.template, item) | indent(16) }}
{% else %}
                {{ table1(name, item.template, item) | indent(16) }}
{% endif %}
{% endfor %}
            }
{% endfor %}
        }
{% endfor %}
        pin ("{{ cell.output.name }}") {
            direction : "output";
            function : "{{ cell.output.function }}";
{% if cell.output.released %}
            three_state : "{{ cell.output.released.three_state }}";
            capacitance : {{ cell.output.released.capacitance }};
            rise_capacitance : {{ cell.output.released.rise_capacitance }};
            fall_capacitance : {{ cell.output.released.fall_capacitance }};
            rise_capacitance_range ({{ cell.output.released.rise_range }});
            fall_capacitance_range ({{ cell.output.released.fall_range }});
{% endif %}
            max_capacitance : {{ cell.output.max_capacitance }};
            max_transition : {{ cell.output.max_transition }};
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
{% for arc in cell.output.arcs %}
            timing () {
{% if arc.note %}
                /* {{ arc.note }} */
{% endif %}
                related_pin : "{{ arc.pin }}";
                timing_sense : "{{ arc.sense }}";
                timing_type : "{{ arc.kind }}";
{% if arc.when %}
                when : "{{ arc.when }}";
                sdf_cond : "{{ arc.sdf_cond }}";
{% endif %}
{% for name, item in arc.tables.items() %}
                {{ table2(name, item.template, item) | indent(16) }}
{% endfor %}
{% for name, item in arc.receiver.items() %}
                {{ table2(name, item.template, item) | indent(16) }}
{% endfor %}
{% for name in arc.zero %}
                {{ name }} ("scalar") {
                    values ("0");
                }
{% endfor %}
            }
{% endfor %}
{% for power in cell.output.power %}
            internal_power () {
                related_pin : "{{ power.pin }}";
{% for name, item in power.tables.items() %}
                {{ table2(name, item.template, item) | indent(16) }}
{% endfor %}
            }
{% endfor %}
        }
    }
{% endfor %}
}
