* tia_ac: TIA transimpedance and bandwidth
* |out/Iph| of tia with the specification's photodiode model and a 30 fF gain-cell load
* prints zt_dbohm (at 1 GHz), f3db_ghz, peaking_db; also the dummy's ref is loaded as in the product
* photodiode model of the specification (photocurrent flows into pd)
Iph vdd pdj dc 0 ac 1
Cj vdd pdj 100f
Rl vdd pdj 1G
Rs pdj pd 20
Cpad pd 0 50f
Vdd vdd 0 {vdd}
* stand-in for bias_mirror: unit npn at vref/2.4k with its 300 ohm emitter rppd
Iu vdd vcs {vref/2400}
XQb vcs vcs eb 0 npn13G2 Nx=1
XRb eb 0 0 rppd w=2e-6 l=2.06e-6
X1 pd out ref vcs vdd 0 tia
Cl out 0 30f
Clr ref 0 30f
* inj_pair's mean pair at dark sinks from ref (its tail is a vcs sink, so it follows vref)
Isink ref 0 {47e-6*vref/1.2}   ; inj_pair's mean pair at dark (47 uA at tt, a vcs tail: follows vref)
.control
op
ac dec 100 1e8 1e11
let zt = abs(v(out))
meas ac z1g find zt at=1e9
meas ac zmax max zt
let lim = z1g/sqrt(2)
meas ac f3 when zt=lim fall=last
let zt_dbohm = 20*log10(z1g)
let f3db_ghz = f3/1e9
let peaking_db = 20*log10(zmax/z1g)
echo "zt_dbohm = $&zt_dbohm"
echo "f3db_ghz = $&f3db_ghz"
echo "peaking_db = $&peaking_db"
.endc
.end
