{# ------------------------------------------------------------------------- #}
{# paths.sp.j2: whole timed paths on the extracted cell netlists             #}
{# ------------------------------------------------------------------------- #}
{% include "decks/header.sp.j2" %}

{% for path in paths %}
{% if path.clocked %}
* path {{ path.name }}: reset released, then the clock rises at t1 with D high and at t2 with D low
{% for source in path.sources %}
v{{ source.name }} {{ source.net }} 0 pwl({{ source.points | pwl }})
{% endfor %}
{% else %}
* path {{ path.name }}: input rises at t1 and falls at t2
v{{ path.name }} {{ path.nets[0] }} 0 pwl({{ path.source | pwl }})
{% endif %}
{% for item in path.instances %}
x{{ item.name }} {{ item.nodes | join(" ") }} {{ item.cell }}
{% endfor %}
{% if path.load > 0 %}
c{{ path.name }} {{ path.load_net }} 0 {{ path.load | n }}
{% endif %}

{% endfor %}
* only the path nets are kept
.save v(ntemp) v(vpwr){% for path in paths %}{% for net in path.nets %} v({{ net }}){% endfor %}{% endfor %}


.control
set num_threads=1
tran {{ step | n }} {{ stop | n }}
meas tran a_temp find v(ntemp) at={{ t1 | n }}
meas tran a_vdd find v(vpwr) at={{ t1 | n }}
echo "@@ paths corner a_temp $&a_temp"
echo "@@ paths corner a_vdd $&a_vdd"
echo "@@ paths corner t2 {{ t2 | n }}"
{% for path in paths %}
meas tran a_slew trig v({{ path.nets[0] }}) val={{ low | n }} rise=1 targ v({{ path.nets[0] }}) val={{ high | n }} rise=1
echo "@@ paths {{ path.name }} a_slew $&a_slew"
{% if path.clocked %}
meas tran q_before find v({{ path.nets[1] }}) at={{ t1 | n }}
echo "@@ paths {{ path.name }} q_before_rise $&q_before"
meas tran q_before find v({{ path.nets[1] }}) at={{ t2 | n }}
echo "@@ paths {{ path.name }} q_before_fall $&q_before"
{% endif %}
{% for net in path.nets %}
meas tran t_rise when v({{ net }})={{ middle | n }} td={{ t1 | n }} cross=1
meas tran t_fall when v({{ net }})={{ middle | n }} td={{ t2 | n }} cross=1
echo "@@ paths {{ path.name }} {{ net }}_rise $&t_rise"
echo "@@ paths {{ path.name }} {{ net }}_fall $&t_fall"
{% endfor %}
{% endfor %}
.endc
.end
