* gm/ID sweep of sg13_lv_nmos and sg13_lv_pmos at corner {{ corner.name }}
.lib {{ models }}/cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ corner.temp }}

* nmos bias; the pmos nodes mirror it through unity-gain sources
vgs gn 0 0
vds dn 0 {{ points[0].vds }}
vbs bn 0 0
egs gp 0 gn 0 -1
eds dp 0 dn 0 -1
ebs bp 0 bn 0 -1

* every length side by side
{% for device in devices %}
x{{ device.name }} {{ device.nodes }} {{ device.model }} w={{ width }}u l={{ device.length }}u ng={{ fingers }}
{% endfor %}

.control
{% for device in devices %}
save{% for quantity in quantities %} @n.x{{ device.name }}.n{{ device.model }}[{{ quantity }}]{% endfor %}

{% endfor %}

{% for point in points %}
alter vds dc = {{ point.vds }}
alter vbs dc = {{ -point.vsb }}
dc vgs {{ vgs.start }} {{ vgs.stop }} {{ vgs.step }}
write sweep{{ loop.index0 }}.raw
destroy all
{% endfor %}
.endc
.end
