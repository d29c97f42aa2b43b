* ------------------------------------------------------------------
* pinpower.sp   supply charge of input edges that switch no output
* ------------------------------------------------------------------
{% for point in pinpower %}
* {{ point.note }}
{{ m.setup(point) }}
{{ m.tran(point) }}
{{ m.charge(point.key ~ "_q1", "v_vpwr", point.t1, point.t2) }}
{{ m.charge(point.key ~ "_q2", "v_vpwr", point.t2, point.tstop) }}
destroy all
{% endfor %}
