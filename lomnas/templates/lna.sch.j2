v {xschem version=3.4.7 file_version=1.2 generator="{{ generator }}"}
G {}
K {}
V {}
S {}
E {}
{%- macro pin(x1, y1, x2, y2, rotation, flip, label, net) %}
N {{ x1 }} {{ y1 }} {{ x2 }} {{ y2 }} {lab={{ net }}}
C {lab_pin.sym} {{ x2 }} {{ y2 }} {{ rotation }} {{ flip }} {name={{ label }} sig_type=std_logic lab={{ net }}}
{%- endmacro %}
{%- for part in parts %}
{%- set x, y = part.x, part.y %}
{%- if part.kind == "nmos" or part.kind == "pmos" %}
C {sg13g2_pr/sg13_lv_{{ part.kind }}.sym} {{ x }} {{ y }} 0 0 {name={{ part.name }} l={{ part.l }}u w={{ part.w }}u ng={{ part.ng }} m=1 model=sg13_lv_{{ part.kind }} spiceprefix=X}
{%- if part.kind == "nmos" %}
{{- pin(x + 20, y - 30, x + 20, y - 70, 1, 0, "l_" ~ part.name ~ "_d", part.d) }}
{{- pin(x - 20, y, x - 60, y, 0, 0, "l_" ~ part.name ~ "_g", part.g) }}
{{- pin(x + 20, y + 30, x + 20, y + 70, 3, 0, "l_" ~ part.name ~ "_s", part.s) }}
{%- else %}
{{- pin(x + 20, y + 30, x + 20, y + 70, 3, 0, "l_" ~ part.name ~ "_d", part.d) }}
{{- pin(x - 20, y, x - 60, y, 0, 0, "l_" ~ part.name ~ "_g", part.g) }}
{{- pin(x + 20, y - 30, x + 20, y - 70, 1, 0, "l_" ~ part.name ~ "_s", part.s) }}
{%- endif %}
{{- pin(x + 20, y, x + 60, y, 0, 1, "l_" ~ part.name ~ "_b", part.b) }}
{%- elif part.kind == "rppd" %}
C {sg13g2_pr/rppd.sym} {{ x }} {{ y }} 0 0 {name={{ part.name }} w={{ part.w }}u l={{ part.l }}u model=rppd body=vss spiceprefix=X b=0 m=1}
{{- pin(x, y - 30, x, y - 70, 1, 0, "l_" ~ part.name ~ "_p", part.p) }}
{{- pin(x, y + 30, x, y + 70, 3, 0, "l_" ~ part.name ~ "_m", part.m) }}
{%- elif part.kind == "cmim" %}
C {sg13g2_pr/cap_cmim.sym} {{ x }} {{ y }} 0 0 {name={{ part.name }} model=cap_cmim w={{ part.w }}u l={{ part.l }}u m={{ part.m }} spiceprefix=X}
{{- pin(x, y - 30, x, y - 70, 1, 0, "l_" ~ part.name ~ "_c0", part.c0) }}
{{- pin(x, y + 30, x, y + 70, 3, 0, "l_" ~ part.name ~ "_c1", part.c1) }}
{%- endif %}
{%- endfor %}
N -360 0 -320 0 {lab=in}
C {ipin.sym} -360 0 0 0 {name=p1 lab=in}
N -360 60 -400 60 {lab=out}
C {opin.sym} -360 60 0 0 {name=p2 lab=out}
N -360 120 -400 120 {lab=vdd}
C {iopin.sym} -360 120 0 0 {name=p3 lab=vdd}
N -360 180 -400 180 {lab=vss}
C {iopin.sym} -360 180 0 0 {name=p4 lab=vss}
