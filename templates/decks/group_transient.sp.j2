{# ------------------------------------------------------------------------- #}
{# group_transient.sp.j2: one edge pair, pin charge, delay and slew          #}
{# ------------------------------------------------------------------------- #}
* {{ point.group }} {{ point.id }} {{ point.state }} slew {{ point.slew | n }} load {{ point.load | n }}
{% for pin, (low, high) in point.levels.items() %}
alterparam lo_{{ pin | lower }}={{ low | n }}
alterparam hi_{{ pin | lower }}={{ high | n }}
{% endfor %}
alterparam t1={{ point.t1 | n }}
alterparam t2={{ point.t2 | n }}
alterparam tr={{ point.tr | n }}
alterparam cl={{ point.load | n }}
alterparam rh={{ point.rh | n }}
alterparam vh={{ point.vh | n }}
reset
tran {{ point.step | n }} {{ point.stop | n }}
{% set pin = "n" ~ (point.pin | lower) %}
{% set source = "v" ~ (point.pin | lower) %}
meas tran a_slew trig v({{ pin }}) val={{ point.v_low | n }} rise=1 targ v({{ pin }}) val={{ point.v_high | n }} rise=1
meas tran a_temp find v(ntemp) at={{ point.t1 | n }}
meas tran a_vdd find v(vpwr) at={{ point.t1 | n }}
let a_load = @cload[capacitance]
echo "@@ {{ point.group }} {{ point.id }} a_slew $&a_slew"
echo "@@ {{ point.group }} {{ point.id }} a_temp $&a_temp"
echo "@@ {{ point.group }} {{ point.id }} a_vdd $&a_vdd"
echo "@@ {{ point.group }} {{ point.id }} a_load $&a_load"
{% for side in point.sides %}
meas tran a_side find v(n{{ side | lower }}) at={{ point.t1 | n }}
echo "@@ {{ point.group }} {{ point.id }} a_{{ side }} $&a_side"
{% endfor %}
{% for name, start, end in point.windows %}
meas tran q integ i({{ source }}) from={{ start | n }} to={{ end | n }}
echo "@@ {{ point.group }} {{ point.id }} {{ name }} $&q"
{% endfor %}
{% for name, start, end in point.peaks %}
meas tran i_max max i({{ source }}) from={{ start | n }} to={{ end | n }}
meas tran i_min min i({{ source }}) from={{ start | n }} to={{ end | n }}
echo "@@ {{ point.group }} {{ point.id }} {{ name }}_max $&i_max"
echo "@@ {{ point.group }} {{ point.id }} {{ name }}_min $&i_min"
{% endfor %}
{% for name, time, span in point.finals %}
meas tran i_at avg i({{ source }}) from={{ (time - span) | n }} to={{ time | n }}
meas tran v_at find v(nout) at={{ time | n }}
echo "@@ {{ point.group }} {{ point.id }} {{ name }}_i $&i_at"
echo "@@ {{ point.group }} {{ point.id }} {{ name }}_v $&v_at"
{% endfor %}
{% for name, start, end in point.supply %}
meas tran q integ i(vvpwr) from={{ start | n }} to={{ end | n }}
echo "@@ {{ point.group }} {{ point.id }} {{ name }} $&q"
{% endfor %}
{% for name, in_edge, out_edge in point.delays %}
meas tran d trig v({{ pin }}) val={{ point.v_in | n }} {{ in_edge }}=1 targ v(nout) val={{ point.v_out | n }} {{ out_edge }}=1
echo "@@ {{ point.group }} {{ point.id }} {{ name }} $&d"
{% endfor %}
{% for name, out_edge in point.slews %}
{% if out_edge == "rise" %}
meas tran s trig v(nout) val={{ point.v_low | n }} rise=1 targ v(nout) val={{ point.v_high | n }} rise=1
{% else %}
meas tran s trig v(nout) val={{ point.v_high | n }} fall=1 targ v(nout) val={{ point.v_low | n }} fall=1
{% endif %}
echo "@@ {{ point.group }} {{ point.id }} {{ name }} $&s"
{% endfor %}
destroy all
