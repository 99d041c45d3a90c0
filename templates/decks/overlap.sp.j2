{# ------------------------------------------------------------------------- #}
{# overlap.sp.j2: gate-drain overlap of single devices from the models      #}
{# ------------------------------------------------------------------------- #}
{% include "decks/header.sp.j2" %}

* one device of each model and size, every terminal grounded
{% for device in devices %}
x{{ device.id }} 0 0 0 0 {{ device.model }} w={{ device.w }} l={{ device.l }}
{% endfor %}

* only the temperature monitor is kept; the overlap comes from device parameters
.save v(ntemp)

.control
set num_threads=1
op
let a_temp = v(ntemp)
echo "@@ overlap op a_temp $&a_temp"
{# The wrapper subcircuit names its inner device M followed by the model name. #}
{% for device in devices %}
let c_overlap = @m.x{{ device.id }}.m{{ device.model }}[cgdo]
echo "@@ overlap {{ device.id }} cgdo $&c_overlap"
{% endfor %}
destroy all
.endc
.end
