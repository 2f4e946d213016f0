* gain_cell_tran: limiting of two cells in cascade
* Two gain cells in cascade (a third loads the second), driven by a
* 25 Gb/s 20-bit pattern (10 ps edges) at input CM 2 Vbe: chain A at 20 mVpp differential,
* chain B at 600 mVpp. Prints the output swing per side (single-ended p-p) of g1 and lim, and
* the lim 20-80 % rise time, to show limiting.
Vdd vdd 0 {vdd}
* stand-in for bias_mirror: unit npn at vref/2.4k with its 300 ohm emitter rppd
Iu  vdd vcs {vref/2400}
XQb vcs vcs eb 0 npn13G2 Nx=1
XRb eb 0 0 rppd w=2e-6 l=2.1e-6
* 2 Vbe stand-in for the TIA output level: two diode-connected unit npn at 1 mA
Id  vdd d2 1e-3
XQd2 d2 d2 d1 0 npn13G2 Nx=1
XQd1 d1 d1 0 0 npn13G2 Nx=1
* pattern, +-0.5 V (1 Vpp), scaled per chain by the drive sources
Vpat pat 0 PWL(0p -0.5 40p -0.5 50p 0.5 120p 0.5 130p -0.5 160p -0.5 170p 0.5 200p 0.5 210p -0.5 320p -0.5 330p 0.5 440p 0.5 450p -0.5 480p -0.5 490p 0.5 520p 0.5 530p -0.5 560p -0.5 570p 0.5 640p 0.5 650p -0.5 720p -0.5 730p 0.5 760p 0.5 770p -0.5 800p -0.5)
EpA ipa d2 pat 0 0.01
EnA ina d2 pat 0 -0.01
EpB ipb d2 pat 0 0.3
EnB inb d2 pat 0 -0.3
X1A ipa ina g1pa g1na vcs vdd 0 gain_cell
X2A g1pa g1na limpa limna vcs vdd 0 gain_cell
X3A limpa limna l3pa l3na vcs vdd 0 gain_cell
X1B ipb inb g1pb g1nb vcs vdd 0 gain_cell
X2B g1pb g1nb limpb limnb vcs vdd 0 gain_cell
X3B limpb limnb l3pb l3nb vcs vdd 0 gain_cell
.control
save g1pa g1na limpa limna g1pb g1nb limpb limnb
tran 0.5p 800p
meas tran g1a_max max v(g1pa) from=100p to=800p
meas tran g1a_min min v(g1pa) from=100p to=800p
meas tran la_max max v(limpa) from=100p to=800p
meas tran la_min min v(limpa) from=100p to=800p
let da = v(limpa) - v(limna)
meas tran da_max max da from=100p to=800p
meas tran da_min min da from=100p to=800p
let loa = da_min + 0.2 * (da_max - da_min)
let hia = da_min + 0.8 * (da_max - da_min)
meas tran tra trig da val=loa rise=2 targ da val=hia rise=2
let sg1a = g1a_max - g1a_min
let sla = la_max - la_min
let trpa = tra * 1e12
meas tran g1b_max max v(g1pb) from=100p to=800p
meas tran g1b_min min v(g1pb) from=100p to=800p
meas tran lb_max max v(limpb) from=100p to=800p
meas tran lb_min min v(limpb) from=100p to=800p
let db = v(limpb) - v(limnb)
meas tran db_max max db from=100p to=800p
meas tran db_min min db from=100p to=800p
let lob = db_min + 0.2 * (db_max - db_min)
let hib = db_min + 0.8 * (db_max - db_min)
meas tran trb trig db val=lob rise=2 targ db val=hib rise=2
let sg1b = g1b_max - g1b_min
let slb = lb_max - lb_min
let trpb = trb * 1e12
echo "g1_swing_per_side_20mvpp_v = $&sg1a"
echo "lim_swing_per_side_20mvpp_v = $&sla"
echo "lim_rise_ps_20mvpp = $&trpa"
echo "g1_swing_per_side_600mvpp_v = $&sg1b"
echo "lim_swing_per_side_600mvpp_v = $&slb"
echo "lim_rise_ps_600mvpp = $&trpb"
.endc
.end
