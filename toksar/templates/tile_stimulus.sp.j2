.options klu
.csparam supply={vdd}
{% for driver in drivers %}
{% with driver_name = driver.role ~ "_driver" %}{% include "driver.sp.j2" %}{% endwith %}
{% endfor %}
* supplies, on nets not named vdd because ngspice would read that name in an instance line as the parameter
vtile vtile 0 {vdd}
vdrv vdrv 0 {vdd}
{% if write_sources %}
* write bitlines and write wordlines
{%- for source in write_sources %}
{{ source }}
{%- endfor %}
{% endif %}
* drivers of {{ driven }}
{%- for driver in pins %}
vin_{{ driver.pin | lower }} in_{{ driver.pin | lower }} 0 {{ driver.input }}
xdrv_{{ driver.pin | lower }} in_{{ driver.pin | lower }} {{ driver.pin }} vdrv 0 {{ driver.role }}_driver
{%- endfor %}

* output loads
{%- for pin in outputs %}
xload_{{ pin | lower }} {{ pin }} load_{{ pin | lower }} vdrv 0 load_driver
{%- endfor %}

xtile {{ ports | join(" ") }} {{ tile }}

.control
set wr_singlescale
set wr_vecnames
{%- if saved %}
save {{ vectors | join(" ") }}
{%- endif %}
tran {{ step_ps }}p {{ stop_ps }}p
wrdata {{ waveforms }} {{ vectors | join(" ") }}
.endc