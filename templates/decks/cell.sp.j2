{# ------------------------------------------------------------------------- #}
{# cell.sp.j2: batch deck for one cell, corner and netlist variant            #}
{# ------------------------------------------------------------------------- #}
{% include "decks/header.sp.j2" %}

* Input drivers, load and holder. Each transient sets their values with alter,
* because alterparam needs a reset, which costs some 40 ms a transient.
{% for pin in inputs %}
{% if pin in moving | default([]) %}
v{{ pin | lower }} n{{ pin | lower }}_base 0 pwl(0 0 1n 0)
v{{ pin | lower }}_move n{{ pin | lower }} n{{ pin | lower }}_base pwl(0 0 1n 0)
{% else %}
v{{ pin | lower }} n{{ pin | lower }} 0 pwl(0 0 1n 0)
{% endif %}
{% endfor %}

* Charge integrators: v(nq_x) is the charge through source v_x in units of
* {{ integrator_farads }} C, so that a window's charge is the difference of two
* readings. Each node starts the transient at zero by its .ic, so that the supply's
* integrator does not start at the leakage current times the resistor. The resistor
* gives the node a DC path for the leakage operating points, with a time constant of
* {{ (integrator_ohms * integrator_farads) | round(1) }} s.
{% for source, node in integrators %}
fq{{ node }} 0 nq{{ node }} {{ source }} 1
cq{{ node }} nq{{ node }} 0 {{ integrator_farads | n }}
rq{{ node }} nq{{ node }} 0 {{ integrator_ohms | n }}
{% endfor %}
.ic{% for source, node in integrators %} v(nq{{ node }})=0{% endfor %}


* Truncation error control: ngspice takes its own steps, at most a {{ steps }}th of a
* transient, and these tolerances make it resolve edges whose charge is far
* below the default chgtol of 1e-14 C, as it is at 0.5 V.
.option trtol={{ trtol }} chgtol={{ chgtol }}

* cell under test
xdut {{ ports | join(" ") }} {{ cell }}
{% if three_state %}

* The three-state output reaches its load through an ammeter, so that its own charge
* is measured while the holder drives it with the driver off. The pull is a
* conductance set by vpullg towards the level of vpull.
vz nz nout 0
vpullg npullg 0 pwl(0 0 1n 0)
vpull npull 0 pwl(0 0 1n 0)
bpull nout npull i = v(npullg) * (v(nout) - v(npull))
{% endif %}

* output load and holder
cload nout 0 1f
rhold nout nhold {{ open_ohms | n }}
{% if three_state %}
vhold nhold 0 pwl(0 0 1n 0)
{% else %}
vhold nhold 0 0
{% endif %}

* only the measured vectors are kept
.save v(nout) v(ntemp) v(vpwr) i(vvpwr) v(nqvpwr){% for pin in inputs %} v(n{{ pin | lower }}) i(v{{ pin | lower }}) v(nq{{ pin | lower }}){% endfor %}{% if three_state %} v(nz) i(vz) v(nqz){% endif %}


.control
set num_threads=1
{% for point in transients %}
{% include "decks/group_transient.sp.j2" %}
{% endfor %}
{% for point in leakage %}
{% include "decks/group_leakage.sp.j2" %}
{% endfor %}
{% for item in quiet | default([]) %}
{% include "decks/group_quiet.sp.j2" %}
{% endfor %}
{% for search in searches | default([]) %}
{% include "decks/group_search.sp.j2" %}
{% endfor %}
.endc
.end
