{# ------------------------------------------------------------------------- #}
{# constraint_check.sp.j2: flip-flop runs at set constraint offsets          #}
{# ------------------------------------------------------------------------- #}
{% include "decks/header.sp.j2" %}

* clock, data and reset, each redrawn for every run
vclk nclk 0 pwl(0 0 1 0)
vd nd 0 pwl(0 0 1 0)
vreset nreset 0 pwl(0 0 1 0)
xcell {{ ports | join(" ") }} {{ cell }}
cload nq 0 {{ load | n }}

* only the measured vectors are kept
.save v(ntemp) v(vpwr) v(nclk) v(nd) v(nreset) v(nq)

.control
set num_threads=1
{% for run in runs %}

* {{ run.id }}: {{ run.label }}
alter @vclk[pwl] = [ {{ run.sources.CLK | pwl }}]
alter @vd[pwl] = [ {{ run.sources.D | pwl }}]
alter @vreset[pwl] = [ {{ run.sources.RESET_B | pwl }}]
tran {{ run.step | n }} {{ run.stop | n }} 0 {{ run.step | n }}
meas tran a_temp find v(ntemp) at={{ run.before | n }}
meas tran a_vdd find v(vpwr) at={{ run.before | n }}
echo "@@ constraint {{ run.id }} a_temp $&a_temp"
echo "@@ constraint {{ run.id }} a_vdd $&a_vdd"
{% for edge in run.edges %}
meas tran t_{{ edge.key }} when v({{ edge.node }})={{ middle | n }} {{ edge.direction }}=1 td={{ edge.after | n }}
{% if not run.overlapped %}
{% if edge.direction == "rise" %}
meas tran a_slew trig v({{ edge.node }}) val={{ lower | n }} rise=1 td={{ edge.after | n }} targ v({{ edge.node }}) val={{ upper | n }} rise=1 td={{ edge.after | n }}
{% else %}
meas tran a_slew trig v({{ edge.node }}) val={{ upper | n }} fall=1 td={{ edge.after | n }} targ v({{ edge.node }}) val={{ lower | n }} fall=1 td={{ edge.after | n }}
{% endif %}
echo "@@ constraint {{ run.id }} a_slew_{{ edge.key }} $&a_slew"
{% endif %}
{% endfor %}
let a_offset = t_second - t_first
echo "@@ constraint {{ run.id }} a_offset $&a_offset"

* Q before the edges, at the end, and its extremes; a crossing is forced at the
* end of the window, so that a Q that never switches reads as a late one
meas tran q_before find v(nq) at={{ run.before | n }}
meas tran q_end find v(nq) at={{ run.settled | n }}
meas tran q_high max v(nq) from={{ run.before | n }} to={{ run.settled | n }}
meas tran q_low min v(nq) from={{ run.before | n }} to={{ run.settled | n }}
let q_forced = v(nq) {{ "+" if run.q_direction == "rise" else "-" }} {{ (2 * vdd) | n }} * (time ge {{ run.force | n }})
meas tran t_q when q_forced={{ middle | n }} {{ run.q_direction }}=1 td={{ run.q_after | n }}
let delay = t_q - t_{{ run.anchor }}
echo "@@ constraint {{ run.id }} q_before $&q_before"
echo "@@ constraint {{ run.id }} q_end $&q_end"
echo "@@ constraint {{ run.id }} q_high $&q_high"
echo "@@ constraint {{ run.id }} q_low $&q_low"
echo "@@ constraint {{ run.id }} delay $&delay"
destroy all
{% endfor %}
.endc
.end
