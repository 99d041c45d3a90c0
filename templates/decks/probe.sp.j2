{# ------------------------------------------------------------------------- #}
{# probe.sp.j2: delay and slew fits and settled pin charge of one cell       #}
{# ------------------------------------------------------------------------- #}
{% include "decks/header.sp.j2" %}
.param tstop={{ start | n }}

* one edge at the corner's slew floor, which drives every pin
videal ideal 0 pwl(0 0 {0.05*tstop} 0 {0.05*tstop+{{ ideal_ramp | n }}} {{ vdd | n }} {0.55*tstop} {{ vdd | n }} {0.55*tstop+{{ ideal_ramp | n }}} 0)

* switching states at the two sizing loads
{% for item in arcs %}
vdrv{{ item.id }} ideal {{ item.id }}_{{ item.pin }} 0
x{{ item.id }} {{ item.ports | join(" ") }} {{ cell }}
c{{ item.id }} {{ item.id }}_out 0 {{ item.load | n }}
{% endfor %}

* settled pin charge, each pin driven by an ideal source
{% for item in charges %}
v{{ item.id }} {{ item.id }}_{{ item.pin }} 0 pwl(0 0 {0.05*tstop} 0 {0.0501*tstop} {{ vdd | n }} {0.55*tstop} {{ vdd | n }} {0.5501*tstop} 0)
x{{ item.id }} {{ item.ports | join(" ") }} {{ cell }}
{% if item.output %}
c{{ item.id }} {{ item.id }}_out 0 {{ item.load | n }}
{% endif %}
{% if item.held %}
* output held at its starting level by an ideal source
vhold{{ item.id }} {{ item.id }}_out 0 {{ item.start | n }}
{% endif %}
{% endfor %}

* only the measured vectors are kept
.save v(ntemp) v(vpwr){% for item in arcs %} v({{ item.id }}_{{ item.pin }}) v({{ item.id }}_out){% endfor %}{% for item in charges %}{% if item.output %} v({{ item.id }}_out){% endif %} i(v{{ item.id }}){% endfor %}


.control
set num_threads=1

* Control vectors are made before any analysis, in the constant plot, so that
* destroy all keeps them.
let stop = {{ start | n }}
let step = 0
let doubled = 0
let done = 0
let runs = 0
let tmid = 0
let tend = 0
let ta = 0
let tb = 0
let tc = 0

* Double the stop time, from the corner deck's, until every output has
* crossed and a doubling moves it by less than 1 % of vdd. At 0.5 V and -40 C
* a static high level can sit several percent below the rail, so each output
* is judged against its own last level. The last levels are kept in shell
* variables, which outlive destroy all.
{% for node, mid, end in settle %}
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
{% for node, mid, end in settle %}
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
{% for node, mid, end in settle %}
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
let ta = 0.05*stop
let tb = 0.55*stop
let tc = 0.999*stop
echo "@@ probe corner stop $&stop"
echo "@@ probe corner doublings $&doubled"
meas tran a_temp find v(ntemp) at=$&ta
meas tran a_vdd find v(vpwr) at=$&ta
echo "@@ probe corner a_temp $&a_temp"
echo "@@ probe corner a_vdd $&a_vdd"

* switching states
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
