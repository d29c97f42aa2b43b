* ------------------------------------------------------------------
* pincap.sp   input charge over a full swing, per pin and state
* ------------------------------------------------------------------
{% for point in pincap %}
* {{ point.note }}
{{ m.setup(point) }}
{{ m.tran(point) }}
{{ m.charge(point.key ~ "_qr", "v_" ~ point.pin, point.t1, point.t2) }}
{{ m.charge(point.key ~ "_qf", "v_" ~ point.pin, point.t2, point.tstop) }}
destroy all
{% endfor %}
