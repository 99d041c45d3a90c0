{# ------------------------------------------------------------------------- #}
{# group_quiet.sp.j2: supply current of a flip-flop state at rest            #}
{# ------------------------------------------------------------------------- #}
* leakage {{ item.id }} {{ item.when }}
{% for pin, values in item.sources.items() %}
alter @v{{ pin | lower }}[pwl] = [ {{ values | pwl }}]
{% endfor %}
alter cload = {{ item.load | n }}
alter rhold = {{ open_ohms | n }}
alter @vhold[dc] = 0
tran {{ item.step | n }} {{ item.stop | n }}
meas tran i_early avg i(vvpwr) from={{ item.start | n }} to={{ item.middle | n }}
meas tran i_rest avg i(vvpwr) from={{ item.middle | n }} to={{ item.end | n }}
meas tran v_rest find v(nout) at={{ item.end | n }}
meas tran a_temp find v(ntemp) at={{ item.start | n }}
echo "@@ leakage {{ item.id }} i_vpwr $&i_rest"
echo "@@ leakage {{ item.id }} i_early $&i_early"
echo "@@ leakage {{ item.id }} v_out $&v_rest"
echo "@@ leakage {{ item.id }} a_temp $&a_temp"
destroy all
