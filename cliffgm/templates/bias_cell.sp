* the bias cell of the filter takes I0 on IBIAS and gives VBP and every tail current; an output that feeds
* nothing here goes into the NMOS diode of its load cell
iibias vdd ibias {{ i0 }}
xbias ibias vbp {{ bias_nets | join(" ") }} vdd vss bias
{% for net, load in bias_loads %}
{% for unit in range(load.units) %}
xl{{ net }}_{{ unit }} {{ net }} {{ net }} vss vss {{ nmodel }} w={{ load.w }} l={{ load.l }} nf=1
{% endfor %}
{% endfor %}
