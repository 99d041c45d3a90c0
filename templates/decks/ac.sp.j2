{# ------------------------------------------------------------------------- #}
{# ac.sp.j2: small-signal pin capacitance over the bias swing               #}
{# ------------------------------------------------------------------------- #}
{% include "decks/header.sp.j2" %}

* bias of the pin under test, set per point by alterparam
.param vbias=0

* pin and side inputs
{% for input in inputs %}
{% if input == pin %}
v{{ input | lower }} n{{ input | lower }} 0 dc {vbias} ac 1
{% else %}
v{{ input | lower }} n{{ input | lower }} 0 dc {{ levels[input] | n }}
{% endif %}
{% endfor %}

* cell under test and output load
xdut {{ ports | join(" ") }} {{ cell }}
cload nout 0 {{ load | n }}

* only the measured vectors are kept
.save v(ntemp) v(vpwr) v(nout){% for input in inputs %} v(n{{ input | lower }}){% endfor %} i(v{{ pin | lower }})


.control
set num_threads=1
{% for point in points %}
* {{ point.id }} bias {{ point.bias | n }}
alterparam vbias={{ point.bias | n }}
reset
op
let a_bias = v(n{{ pin | lower }})
let a_temp = v(ntemp)
let a_vdd = v(vpwr)
let a_out = v(nout)
echo "@@ ac {{ point.id }} a_bias $&a_bias"
echo "@@ ac {{ point.id }} a_temp $&a_temp"
echo "@@ ac {{ point.id }} a_vdd $&a_vdd"
echo "@@ ac {{ point.id }} a_out $&a_out"
{% for side in sides %}
let a_side = v(n{{ side | lower }})
echo "@@ ac {{ point.id }} a_{{ side }} $&a_side"
{% endfor %}
ac lin 1 {{ frequency | n }} {{ frequency | n }}
let c_pin = -imag(v{{ pin | lower }}#branch) / (2 * pi * {{ frequency | n }})
echo "@@ ac {{ point.id }} c_pin $&c_pin"
destroy all
{% endfor %}
.endc
.end
