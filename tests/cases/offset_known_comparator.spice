* A comparator of known offset for the bisection of benches/offset_search.spice: the output is high once the
* sense input exceeds vref by the parameter offset, so the search must return offset in millivolts.
.csparam vlogic=1.8
.csparam vref_level=0.6
vsense inp 0 0.6
vref inn 0 0.6
bcmp cmp 0 v = (v(inp) - v(inn) > {offset}) ? 1.8 : 0
rcmp cmp 0 1meg
.include ../../benches/offset_search.spice
