{# ------------------------------------------------------------------------- #}
{# second_flop.sp.j2: flip-flop pin charge after a prelude, per-pin check    #}
{# ------------------------------------------------------------------------- #}
{% include "decks/header.sp.j2" %}

* each input: a PWL source and a 0 V ammeter in series
{% for pin in inputs %}
vsrc_{{ pin | lower }} drive_{{ pin | lower }} 0 pwl(0 0 1n 0)
vamm_{{ pin | lower }} drive_{{ pin | lower }} pin_{{ pin | lower }} 0
{% endfor %}

* cell under test and the load on Q
xcell {{ ports | join(" ") }} {{ cell }}
cout output 0 1f

* only the measured vectors are kept
.save v(ntemp) v(output){% for pin in inputs %} i(vamm_{{ pin | lower }}){% endfor %}


.control
set num_threads=1
{% for point in points %}

* {{ point.id }}: {{ point.pin }} {{ point.edge }}s from {{ point.label }}, Q = {{ point.stored }} before and {{ point.after }} after
{% for pin in inputs %}
alter @vsrc_{{ pin | lower }}[pwl] = [ {{ point.sources[pin] | pwl }}]
{% endfor %}
alter cout = {{ point.load | n }}
tran {{ point.step | n }} {{ point.stop | n }}
meas tran applied_temp find v(ntemp) at={{ point.t1 | n }}
meas tran q_before find v(output) at={{ point.t1 | n }}
meas tran q_after find v(output) at={{ point.tend | n }}
meas tran edge integ i(vamm_{{ point.pin | lower }}) from={{ point.edge_from | n }} to={{ point.edge_to | n }}
meas tran settled integ i(vamm_{{ point.pin | lower }}) from={{ point.t1 | n }} to={{ point.tend | n }}
echo "@@ second {{ point.id }} applied_temp $&applied_temp"
echo "@@ second {{ point.id }} q_before $&q_before"
echo "@@ second {{ point.id }} q_after $&q_after"
echo "@@ second {{ point.id }} edge $&edge"
echo "@@ second {{ point.id }} settled $&settled"
destroy all
{% endfor %}
.endc
.end
