{# ------------------------------------------------------------------------- #}
{# clear_check.sp.j2: a stored 1 cleared by RESET_B, one run                 #}
{# ------------------------------------------------------------------------- #}
{% include "decks/header.sp.j2" %}

* clock, data and reset
vclk nclk 0 pwl(0 0 1 0)
vd nd 0 pwl(0 0 1 0)
vreset nreset 0 pwl(0 0 1 0)
xcell {{ ports | join(" ") }} {{ cell }}
cload nq 0 {{ load | n }}

* only the measured vectors are kept
.save v(ntemp) v(vpwr) v(nreset) v(nq)

.control
set num_threads=1
alter @vclk[pwl] = [ {{ sources.CLK | pwl }}]
alter @vd[pwl] = [ {{ sources.D | pwl }}]
alter @vreset[pwl] = [ {{ sources.RESET_B | pwl }}]
tran {{ step | n }} {{ stop | n }} 0 {{ step | n }}
meas tran a_temp find v(ntemp) at={{ before | n }}
meas tran a_vdd find v(vpwr) at={{ before | n }}
meas tran a_slew trig v(nreset) val={{ upper | n }} fall=1 td={{ after | n }} targ v(nreset) val={{ lower | n }} fall=1 td={{ after | n }}
let a_load = @cload[capacitance]
meas tran q_before find v(nq) at={{ before | n }}
meas tran q_end find v(nq) at={{ (0.99 * stop) | n }}
meas tran t_clear when v(nreset)={{ middle | n }} fall=1 td={{ after | n }}
meas tran t_q when v(nq)={{ middle | n }} fall=1 td={{ after | n }}
meas tran slew trig v(nq) val={{ upper | n }} fall=1 td={{ after | n }} targ v(nq) val={{ lower | n }} fall=1 td={{ after | n }}
let delay = t_q - t_clear
echo "@@ clear clear a_temp $&a_temp"
echo "@@ clear clear a_vdd $&a_vdd"
echo "@@ clear clear a_slew $&a_slew"
echo "@@ clear clear a_load $&a_load"
echo "@@ clear clear q_before $&q_before"
echo "@@ clear clear q_end $&q_end"
echo "@@ clear clear t_clear $&t_clear"
echo "@@ clear clear delay $&delay"
echo "@@ clear clear slew $&slew"
destroy all
.endc
.end
