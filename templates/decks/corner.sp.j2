{# ------------------------------------------------------------------------- #}
{# corner.sp.j2: corner figures from the kit's inv_1 and inv_8               #}
{# ------------------------------------------------------------------------- #}
{% include "decks/header.sp.j2" %}
.param tstop=100n tfast=100f

* input edges, fast against any natural edge of the corner
vin in 0 pwl(0 0 {0.05*tstop} 0 {0.0501*tstop} {{ vdd | n }} {0.55*tstop} {{ vdd | n }} {0.5501*tstop} 0)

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

* inv_8 at the least load. Once settled it is driven by an edge as fast as its
* own output edge, so that an axis starting at that slew holds no written
* output slew below its first index.
vfast fast 0 pwl(0 0 {0.05*tstop} 0 {0.05*tstop+tfast} {{ vdd | n }} {0.55*tstop} {{ vdd | n }} {0.55*tstop+tfast} 0)
xfloor fast vgnd vgnd vpwr vpwr floor {{ inv8 }}
cfloor floor 0 {{ least_load | n }}

* only the measured vectors are kept
.save v(ntemp) v(vpwr) v(fo4a) v(fo4b) v(fo1a) v(fo1b) v(floor)

.control
set num_threads=1

* Control vectors are made before any analysis, in the constant plot, so that
* destroy all keeps them.
let stop = 100e-9
let step = 0
let doubled = 0
let done = 0
let runs = 0
let tmid = 0
let tend = 0
let least = 0
let divisor = {{ resolve_divisor }}
let passes = 0
let halved = 0
let agreed = 0
let edge = 0
let resolved = 0
let ta = 0
let fast = 0
let span = 0
let window = 0

* Settle: double the stop time until every output has crossed and a doubling
* moves it by less than 1 % of vdd. The last levels are kept in shell
* variables, which outlive destroy all.
{% for node, mid, end in settle %}
set pm{{ loop.index }} = 0
set pe{{ loop.index }} = 0
{% endfor %}
while done = 0
  alterparam tstop = $&stop
  let fast = {{ fast_fraction }}*stop
  alterparam tfast = $&fast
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

* Resolve: the settled run sizes a short window of {{ window_factor }} times the slowest
* delay plus slew, which keeps a fine step affordable at 1.8 V, where the
* settled stop time is a hundred times the chains' delays. Each pass takes its
* step from the least slew of the pass before, over a divisor that starts at
* {{ resolve_divisor }}, and drives the floor inv_8 with an edge equal to its own
* output slew. When every figure stays within {{ resolve_tolerance * 100 }} % of the pass before, the
* step is halved once more, and the figures must hold again.
{% include "decks/corner_measure.sp.j2" %}
let least = s_fo4_rise
{% for name in ["s_fo4_fall", "s_fo1_rise", "s_fo1_fall", "s_floor_rise", "s_floor_fall"] %}
if {{ name }} < least
  let least = {{ name }}
end
{% endfor %}
let edge = s_floor_rise
if s_floor_fall < edge
  let edge = s_floor_fall
end
let span = s_floor_rise
{% for name in ["s_floor_fall", "d_fo4_rise + s_fo4_rise", "d_fo4_fall + s_fo4_fall", "d_fo1_rise + s_fo1_rise", "d_fo1_fall + s_fo1_fall"] %}
if {{ name }} > span
  let span = {{ name }}
end
{% endfor %}
let window = {{ window_factor }}*span
{% for name in figures %}
set pf{{ loop.index }} = $&{{ name }}
{% endfor %}
while resolved = 0
  let step = least/divisor
  let fast = edge/{{ (high - low) | n }}
  destroy all
  alterparam tstop = $&window
  alterparam tfast = $&fast
  reset
  tran $&step $&window
  let tmid = 0.549*window
  let tend = 0.999*window
{% for node, mid, end in settle %}
  meas tran vm find v({{ node }}) at=$&tmid
  meas tran ve find v({{ node }}) at=$&tend
  if abs(vm - $pm{{ loop.index }}) > {{ (0.01 * vdd) | n }}
    echo "@@ unsettled {{ node }} mid $&vm"
    echo "@@ unsettled {{ node }} end $&ve"
    quit 1
  end
  if abs(ve - $pe{{ loop.index }}) > {{ (0.01 * vdd) | n }}
    echo "@@ unsettled {{ node }} mid $&vm"
    echo "@@ unsettled {{ node }} end $&ve"
    quit 1
  end
{% endfor %}
{% filter indent(2, first=True) %}
{% include "decks/corner_measure.sp.j2" %}
{% endfilter %}
  let agreed = 1
{% for name in figures %}
  if abs({{ name }} - $pf{{ loop.index }}) > {{ resolve_tolerance }}*abs({{ name }})
    let agreed = 0
  end
  set pf{{ loop.index }} = $&{{ name }}
{% endfor %}
  echo "pass $&passes step $&step edge $&fast{% for name in figures %} $&{{ name }}{% endfor %}"
  let least = s_fo4_rise
{% for name in ["s_fo4_fall", "s_fo1_rise", "s_fo1_fall", "s_floor_rise", "s_floor_fall"] %}
  if {{ name }} < least
    let least = {{ name }}
  end
{% endfor %}
  let edge = s_floor_rise
  if s_floor_fall < edge
    let edge = s_floor_fall
  end
  if agreed = 1
    if halved = 1
      let resolved = 1
    else
      let divisor = divisor*2
      let halved = 1
    end
  else
    let halved = 0
  end
  let passes = passes + 1
  if resolved = 0
    if passes >= {{ resolve_passes }}
      echo "@@ unresolved corner passes $&passes"
      quit 1
    end
  end
end

let ta = 0.05*window
meas tran a_temp find v(ntemp) at=$&ta
meas tran a_vdd find v(vpwr) at=$&ta
echo "@@ probe corner stop $&stop"
echo "@@ probe corner window $&window"
echo "@@ probe corner doublings $&doubled"
echo "@@ probe corner passes $&passes"
echo "@@ probe corner step $&step"
echo "@@ probe corner a_temp $&a_temp"
echo "@@ probe corner a_vdd $&a_vdd"
{% for name in figures %}
echo "@@ probe corner {{ name }} $&{{ name }}"
{% endfor %}
.endc
.end
