{# ------------------------------------------------------------------------- #}
{# group_transient.sp.j2: one point, a transient for each pin edge           #}
{# ------------------------------------------------------------------------- #}
{% set pin = "n" ~ (point.pin | lower) %}
{% set source = "v" ~ (point.pin | lower) %}
{% set charge = "nq" ~ (point.pin | lower) %}
{% for edge in point.edges %}
{% set td = (" td=" ~ (edge.after | n)) if edge.after is not none else "" %}
* {{ point.group }} {{ point.id }} {{ point.state }} slew {{ point.slew | n }} load {{ point.load | n }}, pin {{ edge.name }}s
{% for name, values in edge.sources.items() %}
alter @v{{ name | lower }}[pwl] = [ {{ values | pwl }}]
{% endfor %}
alter cload = {{ point.load | n }}
alter rhold = {{ point.rh | n }}
{% if not point.three_state %}
alter @vhold[dc] = {{ point.vh | n }}
{% endif %}
tran {{ edge.step | n }} {{ edge.stop | n }}
{% if edge.name == "rise" %}
meas tran a_slew trig v({{ pin }}) val={{ point.v_low | n }} rise=1{{ td }} targ v({{ pin }}) val={{ point.v_high | n }} rise=1{{ td }}
meas tran a_temp find v(ntemp) at={{ edge.t1 | n }}
meas tran a_vdd find v(vpwr) at={{ edge.t1 | n }}
let a_load = @cload[capacitance]
echo "@@ {{ point.group }} {{ point.id }} a_slew $&a_slew"
echo "@@ {{ point.group }} {{ point.id }} a_temp $&a_temp"
echo "@@ {{ point.group }} {{ point.id }} a_vdd $&a_vdd"
echo "@@ {{ point.group }} {{ point.id }} a_load $&a_load"
{% for side in point.sides %}
meas tran a_side find v(n{{ side | lower }}) at={{ edge.t1 | n }}
echo "@@ {{ point.group }} {{ point.id }} a_{{ side }} $&a_side"
{% endfor %}
{% endif %}
{% for name, start, end in edge.windows %}
meas tran qa find v({{ charge }}) at={{ start | n }}
meas tran qb find v({{ charge }}) at={{ end | n }}
let q = (qb - qa)*{{ integrator_farads | n }}
echo "@@ {{ point.group }} {{ point.id }} {{ name }} $&q"
{% endfor %}
{% set name, start, end = edge.peak %}
meas tran i_max max i({{ source }}) from={{ start | n }} to={{ end | n }}
meas tran i_min min i({{ source }}) from={{ start | n }} to={{ end | n }}
echo "@@ {{ point.group }} {{ point.id }} {{ name }}_max $&i_max"
echo "@@ {{ point.group }} {{ point.id }} {{ name }}_min $&i_min"
{% set name, time, span = edge.final %}
meas tran i_at avg i({{ source }}) from={{ (time - span) | n }} to={{ time | n }}
meas tran v_at find v(nout) at={{ time | n }}
echo "@@ {{ point.group }} {{ point.id }} {{ name }}_i $&i_at"
echo "@@ {{ point.group }} {{ point.id }} {{ name }}_v $&v_at"
{% set name, start, end = edge.supply %}
meas tran qa find v(nqvpwr) at={{ start | n }}
meas tran qb find v(nqvpwr) at={{ end | n }}
let q = (qb - qa)*{{ integrator_farads | n }}
echo "@@ {{ point.group }} {{ point.id }} {{ name }} $&q"
{% if edge.delay %}
{% set name, in_edge, out_edge = edge.delay %}
meas tran d trig v({{ pin }}) val={{ point.v_in | n }} {{ in_edge }}=1{{ td }} targ v(nout) val={{ point.v_out | n }} {{ out_edge }}={{ edge.crossing }}{{ td }}
echo "@@ {{ point.group }} {{ point.id }} {{ name }} $&d"
{% set name, out_edge = edge.slew %}
{% if out_edge == "rise" %}
meas tran s trig v(nout) val={{ point.v_low | n }} rise={{ edge.crossing }}{{ td }} targ v(nout) val={{ point.v_high | n }} rise={{ edge.crossing }}{{ td }}
{% else %}
meas tran s trig v(nout) val={{ point.v_high | n }} fall={{ edge.crossing }}{{ td }} targ v(nout) val={{ point.v_low | n }} fall={{ edge.crossing }}{{ td }}
{% endif %}
echo "@@ {{ point.group }} {{ point.id }} {{ name }} $&s"
{% endif %}
{% if edge.release %}
{% set name, direction, offset = edge.release %}
meas tran v_driven find v(nout) at={{ edge.t1 | n }}
let v_release = v_driven + {{ offset | n }}
meas tran r trig v({{ pin }}) val={{ point.v_in | n }} {{ edge.name }}=1 targ v(nout) val=$&v_release {{ direction }}=1
echo "@@ {{ point.group }} {{ point.id }} {{ name }} $&r"
{% endif %}
{% if edge.stored %}
{% set name, time, level = edge.stored %}
meas tran q_stored find v(nout) at={{ time | n }}
echo "@@ {{ point.group }} {{ point.id }} {{ name }} $&q_stored"
{% endif %}
{% if edge.rest %}
{% set name, start, end = edge.rest %}
meas tran i_rest avg i({{ source }}) from={{ start | n }} to={{ end | n }}
echo "@@ {{ point.group }} {{ point.id }} {{ name }} $&i_rest"
{% endif %}
destroy all
{% endfor %}
