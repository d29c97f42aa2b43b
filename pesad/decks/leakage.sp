* ------------------------------------------------------------------
* leakage.sp   supply leakage of every input vector
* ------------------------------------------------------------------
{% for point in leakage %}
{{ m.setup(point) }}
* The default gmin of 1e-12 S on every node adds picowatts that are not leakage, so it is
* lowered for the operating point. The next reset restores it for the transients.
option gmin=1e-15
op
let {{ point.key }} = -{{ vdd }}*i(v_vpwr)
print {{ point.key }}
destroy all
{% endfor %}
