.subckt spad_bench cathode anode trig params: cj=100f rs=1k vbr=12 ilatch=20u

* junction
cjunction cathode anode {cj}

* trigger edge
rlag trig lag 1k
clag lag 0 100f

* avalanche state
* A trig edge sets the state only above breakdown plus the latching drop. The
* state resets once its own current falls below ilatch, so a sink above ilatch
* keeps it latched, as in a real diode.
bstate 0 state i = 1m * ((v(trig) - v(lag) > 0.25 && v(cathode, anode) > {vbr + rs*ilatch}) ? 1 - v(state) :
+ (v(state) * (v(cathode, anode) - {vbr}) < {rs*ilatch} ? -v(state) : (v(state) > 0.5 ? 1 - v(state) : -v(state))))
cstate state 0 10f

* avalanche current
bavalanche cathode anode i = v(state) * max(v(cathode, anode) - {vbr}, 0) / {rs}

.ends
