{# ------------------------------------------------------------------------- #}
{# probe.sp.j2: corner probe with the kit's inv_1                             #}
{# ------------------------------------------------------------------------- #}
{% include "decks/header.sp.j2" %}
.param tstop=100n swing=0

* input edges, fast against any natural edge of the corner. The cells' edge has no swing until
* the chains have settled, so the first loop simulates the chains alone.
vin in 0 pwl(0 0 {0.05*tstop} 0 {0.0501*tstop} {{ vdd | n }} {0.55*tstop} {{ vdd | n }} {0.5501*tstop} 0)
vcells incells 0 pwl(0 0 {0.05*tstop} 0 {0.0501*tstop} {swing} {0.55*tstop} {swing} {0.5501*tstop} 0)

* fanout-of-four chain, two shaping stages before the probed one
xfo4shape in vgnd vgnd vpwr vpwr fo4s {{ inv1 }}
{% for k in range(3) %}
xfo4shapeload{{ k }} fo4s vgnd vgnd vpwr vpwr fo4sl{{ k }} {{ inv1 }}
{% endfor %}
xfo4drv fo4s vgnd vgnd vpwr vpwr fo4a {{ inv1 }}
{% for k in range(3) %}
xfo4pre{{ k }} fo4a vgnd vgnd vpwr vpwr fo4pre{{ k }} {{ inv1 }}
{% endfor %}
xfo4dut fo4a vgnd vgnd vpwr vpwr fo4b {{ inv1 }}
{% for k in range(4) %}
xfo4load{{ k }} fo4b vgnd vgnd vpwr vpwr fo4load{{ k }} {{ inv1 }}
{% endfor %}

* fanout-of-one chain
xfo1shape in vgnd vgnd vpwr vpwr fo1s {{ inv1 }}
xfo1drv fo1s vgnd vgnd vpwr vpwr fo1a {{ inv1 }}
xfo1dut fo1a vgnd vgnd vpwr vpwr fo1b {{ inv1 }}
xfo1load fo1b vgnd vgnd vpwr vpwr fo1load {{ inv1 }}

* cells under test, each pin driven by an inv_1
{% for item in arcs %}
xdrv{{ item.id }} incells vgnd vgnd vpwr vpwr {{ item.id }}_{{ item.pin }} {{ inv1 }}
x{{ item.id }} {{ item.ports | join(" ") }} {{ item.cell }}
c{{ item.id }} {{ item.id }}_out 0 {{ item.load | n }}
{% endfor %}

* settled pin charge, each pin driven by an ideal source
{% for item in charges %}
v{{ item.id }} {{ item.id }}_{{ item.pin }} 0 pwl(0 0 {0.05*tstop} 0 {0.0501*tstop} {swing} {0.55*tstop} {swing} {0.5501*tstop} 0)
x{{ item.id }} {{ item.ports | join(" ") }} {{ item.cell }}
c{{ item.id }} {{ item.id }}_out 0 {{ item.load | n }}
{% if item.held %}
* output held at its starting level by an ideal source
vhold{{ item.id }} {{ item.id }}_out 0 {{ item.start | n }}
{% endif %}
{% endfor %}

.control
set num_threads=1
let stop = 100e-9
let doubled = 0
{% for stage, nodes, swing in [("chains", settle[:2], 0), ("cells", settle, vdd)] %}

* {{ stage }}: double the stop time until every output has crossed and a
* doubling moves it by less than 1 % of vdd, because at 0.5 V and -40 C a
* static high level can sit several percent below the rail. The last levels
* are kept in shell variables, which outlive destroy all.
alterparam swing={{ swing | n }}
let done = 0
let runs = 0
{% for node in nodes %}
set pm{{ loop.index }} = 0
set pe{{ loop.index }} = 0
{% endfor %}
while done = 0
  alterparam tstop = $&stop
  reset
  let step = stop/5000
  let tmid = 0.549*stop
  let tend = 0.999*stop
  tran $&step $&stop
  let done = 1
{% for node, mid, end in nodes %}
  meas tran vm find v({{ node }}) at=$&tmid
  meas tran ve find v({{ node }}) at=$&tend
  if abs(vm - {{ mid | n }}) > {{ (0.5 * vdd) | n }}
    let done = 0
  end
  if abs(ve - {{ end | n }}) > {{ (0.5 * vdd) | n }}
    let done = 0
  end
  if runs = 0
    let done = 0
  else
    if abs(vm - $pm{{ loop.index }}) > {{ (0.01 * vdd) | n }}
      let done = 0
    end
    if abs(ve - $pe{{ loop.index }}) > {{ (0.01 * vdd) | n }}
      let done = 0
    end
  end
  set pm{{ loop.index }} = $&vm
  set pe{{ loop.index }} = $&ve
{% endfor %}
  let runs = runs + 1
  if done = 0
    if doubled >= {{ doublings }}
{% for node, mid, end in nodes %}
      meas tran vm find v({{ node }}) at=$&tmid
      meas tran ve find v({{ node }}) at=$&tend
      echo "@@ unsettled {{ node }} mid $&vm"
      echo "@@ unsettled {{ node }} end $&ve"
{% endfor %}
      quit 1
    end
    let stop = stop*2
    let doubled = doubled + 1
    destroy all
  end
end
{% endfor %}
let ta = 0.05*stop
let tb = 0.55*stop
let tc = 0.999*stop
echo "@@ probe corner stop $&stop"
echo "@@ probe corner doublings $&doubled"
meas tran a_temp find v(ntemp) at=$&ta
meas tran a_vdd find v(vpwr) at=$&ta
echo "@@ probe corner a_temp $&a_temp"
echo "@@ probe corner a_vdd $&a_vdd"

* chains
{% for name, node_in, node_out in [("fo4", "fo4a", "fo4b"), ("fo1", "fo1a", "fo1b")] %}
meas tran d_in_fall trig v({{ node_in }}) val={{ (vdd / 2) | n }} fall=1 targ v({{ node_out }}) val={{ (vdd / 2) | n }} rise=1
meas tran d_in_rise trig v({{ node_in }}) val={{ (vdd / 2) | n }} rise=1 targ v({{ node_out }}) val={{ (vdd / 2) | n }} fall=1
meas tran s_out_rise trig v({{ node_out }}) val={{ (vdd * low) | n }} rise=1 targ v({{ node_out }}) val={{ (vdd * high) | n }} rise=1
meas tran s_out_fall trig v({{ node_out }}) val={{ (vdd * high) | n }} fall=1 targ v({{ node_out }}) val={{ (vdd * low) | n }} fall=1
echo "@@ probe {{ name }} d_rise $&d_in_fall"
echo "@@ probe {{ name }} d_fall $&d_in_rise"
echo "@@ probe {{ name }} s_rise $&s_out_rise"
echo "@@ probe {{ name }} s_fall $&s_out_fall"
{% endfor %}

* cells
{% for item in arcs %}
meas tran d_a trig v({{ item.id }}_{{ item.pin }}) val={{ (vdd / 2) | n }} fall=1 targ v({{ item.id }}_out) val={{ (vdd / 2) | n }} {{ item.sense_after_fall }}=1
meas tran d_b trig v({{ item.id }}_{{ item.pin }}) val={{ (vdd / 2) | n }} rise=1 targ v({{ item.id }}_out) val={{ (vdd / 2) | n }} {{ item.sense_after_rise }}=1
meas tran s_r trig v({{ item.id }}_out) val={{ (vdd * low) | n }} rise=1 targ v({{ item.id }}_out) val={{ (vdd * high) | n }} rise=1
meas tran s_f trig v({{ item.id }}_out) val={{ (vdd * high) | n }} fall=1 targ v({{ item.id }}_out) val={{ (vdd * low) | n }} fall=1
echo "@@ probe {{ item.id }} d_after_fall $&d_a"
echo "@@ probe {{ item.id }} d_after_rise $&d_b"
echo "@@ probe {{ item.id }} s_rise $&s_r"
echo "@@ probe {{ item.id }} s_fall $&s_f"
{% endfor %}

* settled pin charge
{% for item in charges %}
meas tran q_r integ i(v{{ item.id }}) from=$&ta to=$&tb
meas tran q_f integ i(v{{ item.id }}) from=$&tb to=$&tc
echo "@@ probe {{ item.id }} q_rise $&q_r"
echo "@@ probe {{ item.id }} q_fall $&q_f"
{% endfor %}
.endc
.end
