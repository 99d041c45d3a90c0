{# ------------------------------------------------------------------------- #}
{# second.sp.j2: pin charge through an ammeter, for the per-pin check        #}
{# ------------------------------------------------------------------------- #}
* {{ title }}
.lib "{{ models }}" tt
.include "{{ netlist }}"
.temp {{ temp }}
.option num_threads=1

.param ton=1n toff=2n tedge=100p cload=1f rholder={{ open_ohms | n }} vholder=0
{% for pin in inputs %}
.param start_{{ pin | lower }}=0 swing_{{ pin | lower }}=0
{% endfor %}

vsupply supply 0 {{ vdd | n }}
vground ground 0 0
vtemp tsense 0 0
btemp tmonitor 0 v=temper
rtemp tmonitor 0 1

* each input: a ramp source and a 0 V ammeter in series
{% for pin in inputs %}
vsrc_{{ pin | lower }} drive_{{ pin | lower }} 0 pwl(0 {start_{{ pin | lower }}} {ton} {start_{{ pin | lower }}} {ton+tedge} {start_{{ pin | lower }}+swing_{{ pin | lower }}} {toff} {start_{{ pin | lower }}+swing_{{ pin | lower }}} {toff+tedge} {start_{{ pin | lower }}})
vamm_{{ pin | lower }} drive_{{ pin | lower }} pin_{{ pin | lower }} 0
{% endfor %}

xcell {{ ports | join(" ") }} {{ cell }}
cout output 0 {cload}
rholder output holder {rholder}
vholder holder 0 {vholder}
{% if three_state %}

* The released output is driven through its own ammeter while the driver is off;
* rdrive opens the path for the input points. rpull holds a released output at
* the level of vpull while an input is measured.
.param rdrive={{ open_ohms | n }} rpull={{ open_ohms | n }} vpull=0 start_{{ output | lower }}=0 swing_{{ output | lower }}=0
vsrc_{{ output | lower }} drive_{{ output | lower }} 0 pwl(0 {start_{{ output | lower }}} {ton} {start_{{ output | lower }}} {ton+tedge} {start_{{ output | lower }}+swing_{{ output | lower }}} {toff} {start_{{ output | lower }}+swing_{{ output | lower }}} {toff+tedge} {start_{{ output | lower }}})
vamm_{{ output | lower }} drive_{{ output | lower }} through_{{ output | lower }} 0
rdrive through_{{ output | lower }} output {rdrive}
rpull output pullrail {rpull}
vpull pullrail 0 {vpull}
{% endif %}

* only the measured vectors are kept
.save v(tmonitor){% for pin in inputs %} i(vamm_{{ pin | lower }}){% endfor %}{% if three_state %} i(vamm_{{ output | lower }}){% endif %}


.control
set num_threads=1
{% for point in points %}

* {{ point.id }}: {{ point.pin }} in {{ point.kind }} state {{ point.label }}
{% for pin in inputs %}
alterparam start_{{ pin | lower }}={{ point.start[pin] | n }}
alterparam swing_{{ pin | lower }}={{ point.swing[pin] | n }}
{% endfor %}
alterparam ton={{ point.ton | n }}
alterparam toff={{ point.toff | n }}
alterparam tedge={{ point.tedge | n }}
alterparam cload={{ point.load | n }}
alterparam rholder={{ point.rholder | n }}
alterparam vholder={{ point.vholder | n }}
{% if three_state %}
alterparam rdrive={{ point.rdrive | n }}
alterparam rpull={{ point.rpull | n }}
alterparam vpull={{ point.vpull | n }}
alterparam start_{{ output | lower }}={{ point.released_start | n }}
alterparam swing_{{ output | lower }}={{ point.released_swing | n }}
{% endif %}
reset
{% if point.source %}
alter @vsrc_{{ point.pin | lower }}[pwl] = [ {{ point.source | pwl }} ]
{% endif %}
tran {{ point.step | n }} {{ point.stop | n }}
meas tran applied_temp find v(tmonitor) at={{ point.ton | n }}
meas tran edge_rise integ i(vamm_{{ point.pin | lower }}) from={{ point.rise_from | n }} to={{ point.rise_to | n }}
meas tran edge_fall integ i(vamm_{{ point.pin | lower }}) from={{ point.fall_from | n }} to={{ point.fall_to | n }}
meas tran full_rise integ i(vamm_{{ point.pin | lower }}) from={{ point.ton | n }} to={{ point.toff | n }}
meas tran full_fall integ i(vamm_{{ point.pin | lower }}) from={{ point.toff | n }} to={{ point.tend | n }}
echo "@@ second {{ point.id }} applied_temp $&applied_temp"
echo "@@ second {{ point.id }} edge_rise $&edge_rise"
echo "@@ second {{ point.id }} edge_fall $&edge_fall"
echo "@@ second {{ point.id }} full_rise $&full_rise"
echo "@@ second {{ point.id }} full_fall $&full_fall"
destroy all
{% endfor %}
.endc
.end
