* ------------------------------------------------------------------
* arcs.sp   delay, transition and supply charge per arc state
* ------------------------------------------------------------------
{% for point in arcs %}
* {{ point.note }}
{{ m.setup(point) }}
{{ m.tran(point) }}
{{ m.delay(point.key ~ "_d1", point.pin, "rise", point.out, point.e1, 0) }}
{{ m.slew(point.key ~ "_t1", point.out, point.e1, 0) }}
{{ m.delay(point.key ~ "_d2", point.pin, "fall", point.out, point.e2, point.t2) }}
{{ m.slew(point.key ~ "_t2", point.out, point.e2, point.t2) }}
{{ m.charge(point.key ~ "_q1", "v_vpwr", point.t1, point.t2) }}
{{ m.charge(point.key ~ "_q2", "v_vpwr", point.t2, point.tstop) }}
destroy all
{% endfor %}
