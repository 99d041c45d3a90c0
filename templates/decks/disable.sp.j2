{# ------------------------------------------------------------------------- #}
{# disable.sp.j2: driver current of a three-state cell through its release  #}
{# ------------------------------------------------------------------------- #}
* {{ title }}
.lib "{{ models }}" tt
.include "{{ netlist }}"
.temp {{ temp }}
.option num_threads=1

vsupply supply 0 {{ vdd | n }}
vground ground 0 0
btemp tmonitor 0 v=temper
rtemp tmonitor 0 1

* the enable ramp, the data input held, and the output through its ammeter
venable pin_enable 0 pwl({{ ramp | map("n") | join(" ") }})
vdata pin_data 0 {{ data | n }}
xcell {{ ports | join(" ") }} {{ cell }}
vamm output loaded 0
cload loaded 0 {{ load | n }}
rpull loaded rail {{ ohms | n }}
vrail rail 0 {{ rail | n }}

.save v(tmonitor) i(vamm)

.control
set num_threads=1
tran {{ step | n }} {{ stop | n }} 0 {{ step | n }}
meas tran applied_temp find v(tmonitor) at={{ start | n }}
echo "@@ disable {{ point }} applied_temp $&applied_temp"
let driver = i(vamm)
linearize driver
let count = length(time)
echo "@@ disable {{ point }} count $&count"
let k = 0
while k < count
  let at = time[k]
  let current = driver[k]
  echo "@@ disable {{ point }} t$&k $&at"
  echo "@@ disable {{ point }} i$&k $&current"
  let k = k + 1
end
.endc
.end
