{% for unit in range(src_units) %}
xref{{ unit }} vbp vbp vdd vdd {{ pmodel }} w={{ src_w }} l={{ src_l }} nf=1
{% endfor %}
iref vbp 0 {{ i0 }}
