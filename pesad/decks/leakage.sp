* ------------------------------------------------------------------
* leakage.sp   supply leakage of every input vector
* ------------------------------------------------------------------
{% for point in leakage %}
{{ m.setup(point) }}
op
let {{ point.key }} = -{{ vdd }}*i(v_vpwr)
print {{ point.key }}
destroy all
{% endfor %}
