* ------------------------------------------------------------------
* arcs.sp   delay, transition and supply charge per arc state
* ------------------------------------------------------------------
{% for point in arcs %}
* {{ point.note }}
{{ m.setup(point) }}
{{ m.tran(point) }}
{{ m.timing(point) }}
{{ m.charge(point.key ~ "_q1", "v_vpwr", point.t1, point.t2) }}
{{ m.charge(point.key ~ "_q2", "v_vpwr", point.t2, point.tstop) }}
destroy all
{% endfor %}
