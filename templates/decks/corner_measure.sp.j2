{# ------------------------------------------------------------------------- #}
{# corner_measure.sp.j2: delays and slews of the corner chains               #}
{# ------------------------------------------------------------------------- #}
{% for name, node_in, node_out in [("fo4", "fo4a", "fo4b"), ("fo1", "fo1a", "fo1b")] %}
meas tran d_{{ name }}_rise trig v({{ node_in }}) val={{ (vdd / 2) | n }} fall=1 targ v({{ node_out }}) val={{ (vdd / 2) | n }} rise=1
meas tran d_{{ name }}_fall trig v({{ node_in }}) val={{ (vdd / 2) | n }} rise=1 targ v({{ node_out }}) val={{ (vdd / 2) | n }} fall=1
{% endfor %}
{% for name in ["fo4b", "fo1b", "floor"] %}
{% set short = name[:-1] if name != "floor" else name %}
meas tran s_{{ short }}_rise trig v({{ name }}) val={{ (vdd * low) | n }} rise=1 targ v({{ name }}) val={{ (vdd * high) | n }} rise=1
meas tran s_{{ short }}_fall trig v({{ name }}) val={{ (vdd * high) | n }} fall=1 targ v({{ name }}) val={{ (vdd * low) | n }} fall=1
{% endfor %}
