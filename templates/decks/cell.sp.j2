{# ------------------------------------------------------------------------- #}
{# cell.sp.j2: batch deck for one cell, corner and netlist variant            #}
{# ------------------------------------------------------------------------- #}
{% include "decks/header.sp.j2" %}

* testbench parameters, set per point by alterparam
.param t1=1n t2=2n tr=100p cl=1f rh={{ open_ohms | n }} vh=0
{% for pin in inputs %}
.param lo_{{ pin | lower }}=0 hi_{{ pin | lower }}=0
{% endfor %}

* input drivers
{% for pin in inputs %}
v{{ pin | lower }} n{{ pin | lower }} 0 pwl(0 {lo_{{ pin | lower }}} {t1} {lo_{{ pin | lower }}} {t1+tr} {hi_{{ pin | lower }}} {t2} {hi_{{ pin | lower }}} {t2+tr} {lo_{{ pin | lower }}})
{% endfor %}

* cell under test
xdut {{ ports | join(" ") }} {{ cell }}

* output load and holder
cload nout 0 {cl}
rhold nout nhold {rh}
vhold nhold 0 {vh}

* only the measured vectors are kept
.save v(nout) v(ntemp) v(vpwr) i(vvpwr){% for pin in inputs %} v(n{{ pin | lower }}) i(v{{ pin | lower }}){% endfor %}


.control
set num_threads=1
{% for point in transients %}
{% include "decks/group_transient.sp.j2" %}
{% endfor %}
{% for point in leakage %}
{% include "decks/group_leakage.sp.j2" %}
{% endfor %}
.endc
.end
