* ------------------------------------------------------------------
* effort.sp   delay and transition of one output edge per point
* ------------------------------------------------------------------
{% for point in effort %}
* {{ point.note }}
{{ m.setup(point) }}
{{ m.tran(point) }}
{{ m.delay(point.key ~ "_d", point.pin, point.in_edge, point.out, point.out_edge, 0) }}
{{ m.slew(point.key ~ "_t", point.out, point.out_edge, 0) }}
destroy all
{% endfor %}
