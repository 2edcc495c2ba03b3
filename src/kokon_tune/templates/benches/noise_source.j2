{# Random drain currents in place of a device's noise in a transient. The
   control section writes unit Gaussian values at every noise step into a
   file, which an XSPICE file source reads back as random_<name>, linear
   between its points. Each current takes its amplitude from .noise of a
   static device of its class, so that the steps carry its density up to
   half their rate. #}
{% macro file_source(names, file) %}
Arandom %vd([{% for name in names %}random_{{ name }} 0 {% endfor %}]) noise_file
.model noise_file filesource (file="{{ file }}" amploffset=[{% for name in names %}0 {% endfor %}] amplscale=[{% for name in names %}1 {% endfor %}] timeoffset=0 timescale=1 timerelative=false amplstep=false)
{%- endmacro %}

{# one device of a class with its gate and drain on static_bias, its drain current read as a voltage #}
{% macro static_device(kind, device) %}
Vstatic_{{ kind }} static_bias static_drain_{{ kind }} dc 0 ac 1
XMstatic_{{ kind }} static_drain_{{ kind }} static_bias {{ 'vdd vdd' if kind.endswith('_p') else '0 0' }} {{ device.model }} w={{ device.w }} l={{ device.l }} ng={{ device.ng }}
Hstatic_{{ kind }} static_current_{{ kind }} 0 Vstatic_{{ kind }} 1
{%- endmacro %}

{% macro write_values(names, file) %}
setscale noise_time
set wr_singlescale
wrdata {{ file }}{% for name in names %} random_{{ name }}{% endfor %}
{%- endmacro %}

{# Unit values at every step of dt, linear between, carry a one-sided density
   of 2 dt at low frequency, so the amplitude is the density over sqrt(2 dt). #}
{% macro amplitude(kind, frequency, step) %}
noise v(static_current_{{ kind }}) vstatic_{{ kind }} lin 1 {{ frequency | number }} {{ frequency | number }}
let noise_{{ kind }}_a = onoise_spectrum / sqrt(2 * {{ step | number }})
print noise_{{ kind }}_a
alter vscale_{{ kind }} dc = $&noise_{{ kind }}_a
{%- endmacro %}
