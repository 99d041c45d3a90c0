{# ------------------------------------------------------------------------- #}
{# group_search.sp.j2: one constraint search by bisection                    #}
{# ------------------------------------------------------------------------- #}
{% set fixed_pin, fixed_edge = search.kind.fixed %}
{% set levels = search.levels %}
{% macro run(first) %}
{% for pin, (base, mask, sign) in search.sources.items() %}
let sv_pwl = sb{{ pin | lower }} + ss{{ pin | lower }} * ({{ sign }} * sv_value)
alter @v{{ pin | lower }}[pwl] = sv_pwl
{% endfor %}
{% for pin, (base, mask, sign) in search.moves.items() %}
let sv_pwl = mb{{ pin | lower }} + ms{{ pin | lower }} * ({{ sign }} * sv_value)
alter @v{{ pin | lower }}_move[pwl] = sv_pwl
{% endfor %}
tran {{ search.step | n }} {{ search.stop | n }}
{% if first %}
meas tran a_temp find v(ntemp) at={{ search.fixed_start | n }}
set sv_temp = "$&a_temp"
{% if search.outcome in ("rise", "fall") %}
meas tran cq trig v(n{{ fixed_pin | lower }}) val={{ levels.mid | n }} {{ fixed_edge }}=1 td={{ (0.999 * search.fixed_start) | n }} targ v(nout) val={{ levels.mid | n }} {{ search.outcome }}=1 td={{ (0.999 * search.fixed_start) | n }}
let sv_check = {{ search.fixed_mid | n }} + {{ degrade }} * cq
set sv_relaxed = "$&cq"
set sv_at = "$&sv_check"
{% endif %}
{% endif %}
meas tran qe find v(nout) at={{ search.end | n }}
{% if search.outcome == "rise" %}
meas tran qc find v(nout) at=$sv_at
let ok = (qc gt {{ levels.mid | n }}) and (qe gt {{ levels.top | n }})
{% elif search.outcome == "fall" %}
meas tran qc find v(nout) at=$sv_at
let ok = (qc lt {{ levels.mid | n }}) and (qe lt {{ levels.bottom | n }})
{% elif search.outcome == "stay" %}
meas tran qm max v(nout) from={{ search.fixed_start | n }} to={{ search.end | n }}
let ok = (qm lt {{ levels.mid | n }}) and (qe lt {{ levels.bottom | n }})
{% else %}
let ok = qe lt {{ levels.bottom | n }}
{% endif %}
set sv_ok = "$&ok"
destroy all
{% endmacro %}
* search {{ search.id }} {{ search.kind.timing }} {{ search.kind.pin }} {{ search.kind.table }}, slews {{ search.related | n }} and {{ search.constrained | n }}
{% for pin, (base, mask, sign) in search.sources.items() %}
compose sb{{ pin | lower }} values {{ base | values }}
compose ss{{ pin | lower }} values {{ mask | join(" ") }}
{% endfor %}
{% for pin, (base, mask, sign) in search.moves.items() %}
compose mb{{ pin | lower }} values {{ base | values }}
compose ms{{ pin | lower }} values {{ mask | join(" ") }}
{% endfor %}
alter cload = {{ search.load | n }}
alter rhold = {{ open_ohms | n }}
alter @vhold[dc] = 0
let sv_value = {{ search.high | n }}
{{ run(true) }}
set sv_high = $sv_ok
let sv_value = {{ search.low | n }}
{{ run(false) }}
set sv_low = $sv_ok
let sv_lo = {{ search.low | n }}
let sv_hi = {{ search.high | n }}
let sv_n = 0
if $sv_high
  if $sv_low eq 0
    while sv_n lt {{ halvings }}
      let sv_lim = abs(sv_hi) * {{ percent / 100 }}
      if sv_lim lt {{ seconds | n }}
        let sv_lim = {{ seconds | n }}
      end
      if sv_hi - sv_lo lt sv_lim
        break
      end
      let sv_value = (sv_lo + sv_hi) / 2
{{ run(false) | indent(6, true) }}
      if $sv_ok
        let sv_hi = sv_value
      else
        let sv_lo = sv_value
      end
      let sv_n = sv_n + 1
    end
  end
end
{% for pin in search.moves %}
alter @v{{ pin | lower }}_move[pwl] = [ 0 0 1 0 ]
{% endfor %}
echo "@@ search {{ search.id }} a_temp $sv_temp"
{% if search.outcome in ("rise", "fall") %}
echo "@@ search {{ search.id }} relaxed $sv_relaxed"
{% endif %}
echo "@@ search {{ search.id }} pass_high $sv_high"
echo "@@ search {{ search.id }} pass_low $sv_low"
echo "@@ search {{ search.id }} value $&sv_hi"
echo "@@ search {{ search.id }} failing $&sv_lo"
echo "@@ search {{ search.id }} halvings $&sv_n"
