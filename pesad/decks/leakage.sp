* ------------------------------------------------------------------
* leakage.sp   supply leakage of every input vector
* ------------------------------------------------------------------
* The default gmin of 1e-12 S on every node adds picowatts that are not leakage, so it is
* lowered for each operating point here and restored at the end of the part.
{# a rerun loosens the Newton tolerance of these points alone, and restores it after them -#}
{% if leakage_reltol -%}
option reltol={{ leakage_reltol }}
{% endif -%}
{% for point in leakage %}
{{ m.setup(point) }}
option gmin=1e-15
op
let {{ point.key }} = -{{ vdd }}*i(v_vpwr)
print {{ point.key }}
destroy all
{% endfor %}
option gmin=1e-12
{% if leakage_reltol -%}
option reltol={{ options.reltol }}
{% endif -%}
