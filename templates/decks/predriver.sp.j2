{# ------------------------------------------------------------------------- #}
{# predriver.sp.j2: one arc driven by a ramp and by a kit inverter           #}
{# ------------------------------------------------------------------------- #}
{% include "decks/header.sp.j2" %}
* ramp: the pin itself rises at t1 and falls at t2; each transient sets the times by alter
vramp ramp 0 pwl(0 0 1n 0)
vammramp ramp ramp_{{ pin }} 0
xramp {{ ramp_ports | join(" ") }} {{ cell }}
cramp ramp_out 0 {{ load | n }}

* predriver: the inverter's input falls at t1, so the pin rises after it
vdrive drive 0 pwl(0 {{ vdd | n }} 1n {{ vdd | n }})
xpre drive vgnd vgnd vpwr vpwr predriven {{ inverter }}
vammpre predriven pre_{{ pin }} 0
xcell {{ pre_ports | join(" ") }} {{ cell }}
cpre pre_out 0 {{ load | n }}

* only the measured vectors are kept
.save v(ntemp) v(ramp_{{ pin }}) v(ramp_out) v(pre_{{ pin }}) v(pre_out) i(vammramp) i(vammpre)

* truncation error control as in the cell decks
.option trtol={{ trtol }} chgtol={{ chgtol }}

.control
set num_threads=1
{% for item in runs %}
{% set pass = loop.index0 %}
{% set t1, t2 = item.t1, item.t2 %}
alter @vramp[pwl] = [ 0 0 {{ t1 | n }} 0 {{ (t1 + ramp) | n }} {{ vdd | n }} {{ t2 | n }} {{ vdd | n }} {{ (t2 + ramp) | n }} 0 ]
alter @vdrive[pwl] = [ 0 {{ vdd | n }} {{ t1 | n }} {{ vdd | n }} {{ (t1 + item.drive) | n }} 0 {{ t2 | n }} 0 {{ (t2 + item.drive) | n }} {{ vdd | n }} ]
tran {{ item.step | n }} {{ item.stop | n }}
meas tran a_temp find v(ntemp) at={{ t1 | n }}
echo "@@ predriver d{{ pass }} a_temp $&a_temp"
{% for name in ["ramp", "pre"] %}
{% for edge, start in [("rise", t1), ("fall", t2)] %}
{% if edge == "rise" %}
meas tran low_{{ name }} when v({{ name }}_{{ pin }})={{ low | n }} rise=1 td={{ start | n }}
meas tran mid_{{ name }} when v({{ name }}_{{ pin }})={{ middle | n }} rise=1 td={{ start | n }}
meas tran high_{{ name }} when v({{ name }}_{{ pin }})={{ high | n }} rise=1 td={{ start | n }}
meas tran out_{{ name }} when v({{ name }}_out)={{ middle | n }} fall=1 td={{ start | n }}
{% else %}
meas tran high_{{ name }} when v({{ name }}_{{ pin }})={{ high | n }} fall=1 td={{ start | n }}
meas tran mid_{{ name }} when v({{ name }}_{{ pin }})={{ middle | n }} fall=1 td={{ start | n }}
meas tran low_{{ name }} when v({{ name }}_{{ pin }})={{ low | n }} fall=1 td={{ start | n }}
meas tran out_{{ name }} when v({{ name }}_out)={{ middle | n }} rise=1 td={{ start | n }}
{% endif %}
let slew_{{ name }} = abs(high_{{ name }} - low_{{ name }})
let delay_{{ name }} = out_{{ name }} - mid_{{ name }}
{% if edge == "rise" %}
meas tran charge_{{ name }} integ i(vamm{{ name }}) from=$&low_{{ name }} to=$&high_{{ name }}
{% else %}
meas tran charge_{{ name }} integ i(vamm{{ name }}) from=$&high_{{ name }} to=$&low_{{ name }}
{% endif %}
echo "@@ predriver d{{ pass }} {{ name }}_{{ edge }}_slew $&slew_{{ name }}"
echo "@@ predriver d{{ pass }} {{ name }}_{{ edge }}_delay $&delay_{{ name }}"
echo "@@ predriver d{{ pass }} {{ name }}_{{ edge }}_charge $&charge_{{ name }}"
{% endfor %}
{% endfor %}
destroy all
{% endfor %}
.endc
.end
