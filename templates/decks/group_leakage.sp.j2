{# ------------------------------------------------------------------------- #}
{# group_leakage.sp.j2: supply current at rest, one input state              #}
{# ------------------------------------------------------------------------- #}
* leakage {{ point.id }}
{% for pin, level in point.levels.items() %}
alter @v{{ pin | lower }}[pwl] = [ 0 {{ level | n }} 1 {{ level | n }} ]
{% endfor %}
alter rhold = {{ open_ohms | n }}
{% if point.pull is defined %}
alter @vpullg[pwl] = [ 0 {{ point.pull[0] | n }} 1 {{ point.pull[0] | n }} ]
alter @vpull[pwl] = [ 0 {{ point.pull[1] | n }} 1 {{ point.pull[1] | n }} ]
{% endif %}
op
let i_supply = vvpwr#branch
let a_temp = v(ntemp)
let v_out = v(nout)
echo "@@ leakage {{ point.id }} i_vpwr $&i_supply"
echo "@@ leakage {{ point.id }} v_out $&v_out"
echo "@@ leakage {{ point.id }} a_temp $&a_temp"
destroy all
