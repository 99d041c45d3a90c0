{# ------------------------------------------------------------------------- #}
{# group_leakage.sp.j2: supply current at rest, one input state              #}
{# ------------------------------------------------------------------------- #}
* leakage {{ point.id }}
{% for pin, level in point.levels.items() %}
alterparam lo_{{ pin | lower }}={{ level | n }}
alterparam hi_{{ pin | lower }}={{ level | n }}
{% endfor %}
alterparam rh={{ open_ohms | n }}
reset
op
let i_supply = vvpwr#branch
let a_temp = v(ntemp)
let v_out = v(nout)
echo "@@ leakage {{ point.id }} i_vpwr $&i_supply"
echo "@@ leakage {{ point.id }} v_out $&v_out"
echo "@@ leakage {{ point.id }} a_temp $&a_temp"
destroy all
