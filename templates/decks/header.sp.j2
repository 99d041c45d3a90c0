{# ------------------------------------------------------------------------- #}
{# header.sp.j2: title, models, netlists and corner                          #}
{# ------------------------------------------------------------------------- #}
* {{ title }}
.lib "{{ models }}" tt
{% for netlist in netlists %}
.include "{{ netlist }}"
{% endfor %}
.temp {{ temp }}
.option num_threads=1

* supplies and temperature monitor
vvpwr vpwr 0 {{ vdd | n }}
vvgnd vgnd 0 0
btemp ntemp 0 v=temper
rtemp ntemp 0 1
