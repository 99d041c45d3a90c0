{# ------------------------------------------------------------------------- #}
{# edge.sp.j2: a gate's own output edge at the corner                        #}
{# ------------------------------------------------------------------------- #}
{% include "decks/header.sp.j2" %}

* input ramp, rising at {{ t_rise | n }} and falling at {{ t_fall | n }}
vin n0 0 pwl(0 0 {{ t_rise | n }} 0 {{ (t_rise + ramp) | n }} {{ vdd | n }} {{ t_fall | n }} {{ vdd | n }} {{ (t_fall + ramp) | n }} 0)

* chain of like stages at a fanout of one
{% for stage in range(stages) %}
xstage{{ stage + 1 }} n{{ stage }} vgnd vgnd vpwr vpwr n{{ stage + 1 }} {{ inv1 }}
{% endfor %}

* only the measured vectors are kept
.save v(ntemp) v(vpwr) v(n0) v(n{{ measured }})

.control
set num_threads=1
tran {{ step | n }} {{ stop | n }}
meas tran a_temp find v(ntemp) at={{ t_rise | n }}
meas tran a_vdd find v(vpwr) at={{ t_rise | n }}
echo "@@ edge corner a_temp $&a_temp"
echo "@@ edge corner a_vdd $&a_vdd"
meas tran v_before_fall find v(n{{ measured }}) at={{ t_rise | n }}
meas tran v_before_rise find v(n{{ measured }}) at={{ t_fall | n }}
meas tran v_after_rise find v(n{{ measured }}) at={{ stop | n }}
echo "@@ edge levels before_fall $&v_before_fall"
echo "@@ edge levels before_rise $&v_before_rise"
echo "@@ edge levels after_rise $&v_after_rise"
{% for level in levels %}
meas tran t_rise when v(n{{ measured }})={{ (level * vdd) | n }} rise=1 td={{ t_fall | n }}
meas tran t_fall when v(n{{ measured }})={{ ((1 - level) * vdd) | n }} fall=1 td={{ t_rise | n }}
echo "@@ edge rise s{{ loop.index0 }} $&t_rise"
echo "@@ edge fall s{{ loop.index0 }} $&t_fall"
{% endfor %}
.endc
.end
