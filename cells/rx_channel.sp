* rx_channel: the receiver channel, blocks wired
* One 25 Gb/s NRZ optical receiver channel of tristage_rx.
* Photodiode anode at pd (cathode at vdd, in the bench); bench clock ckin_p/n (25 GHz, vdd - 0.8 V);
* retimed CML data dout_p/n (dout_p high for light, a 1). vref is the bench's reference (1.2 V).
*
* The chain: tia (out, ref) -> gain_cell -> g1 -> gain_cell -> lim -> data_buf -> d -> ecl_latch M
* -> m -> ecl_latch S -> s -> cml_out. Offset loop: lim -> offset_lpf -> inj_pair -> ref; inj_pair also
* takes out (low-passed inside) so ref follows the mean photocurrent without drive from lim.
* rx_open is the channel with the offset loop open between offset_lpf (lpp, lpn) and inj_pair's
* inputs (cp, cn): the loop bench breaks it there; rx_channel closes it.
*
* Polarity: light lowers out below ref; gain cell 1 takes ref on ip and out on in, so light raises
* g1p - g1n, limp - limn and the latch data; the pair then sinks more from ref, lowering ref
* towards the mean of out (negative feedback).
*
* Capacitors here are estimated wire loads between blocks (not devices): a net of L um on Metal3-4
* at about 0.2 fF/um to everything nearby, from a floorplan of the blocks in chain order.

.subckt rx_channel pd ckin_p ckin_n dout_p dout_n vref vdd gnd
Xopen pd ckin_p ckin_n dout_p dout_n vref lpp lpn lpp lpn vdd gnd rx_open ; loop closed at the pair's input
.ends rx_channel

.subckt rx_open pd ckin_p ckin_n dout_p dout_n vref lpp lpn cp cn vdd gnd
Xbias vref vcs vdd gnd bias_mirror                     ; vcs for every sink
Xtia pd out ref vcs vdd gnd tia                        ; main TIA and its dummy (ref)
Xg1 ref out g1p g1n vcs vdd gnd gain_cell              ; first Cherry-Hooper PFT cell
Xg2 g1p g1n limp limn vcs vdd gnd gain_cell            ; second cell: lim
Xlpf limp limn lpp lpn vdd gnd offset_lpf              ; loop filter and level shift to the pair
Xinj cp cn ref out vcs vdd gnd inj_pair                ; injection pairs: sink from ref, mean path from out
Xdb limp limn dp dn vcs vdd gnd data_buf               ; lifts lim to the latch data level
Xck ckin_p ckin_n ckp ckn vcs vdd gnd clk_buf          ; clock buffer
Xm dp dn ckp ckn mp mn vcs vdd gnd ecl_latch           ; master latch
Xs mp mn ckn ckp sp sn vcs vdd gnd ecl_latch           ; slave latch (clock swapped)
Xo sp sn dout_p dout_n vcs vdd gnd cml_out             ; CML output into the deserializer
Cw_out out gnd 8f       ; wire: TIA to gain cell 1, 40 um
Cw_ref ref gnd 8f       ; wire: TIA dummy to gain cell 1 and the pair, 40 um
Cw_g1p g1p gnd 6f       ; wire: cell to cell, 30 um
Cw_g1n g1n gnd 6f       ; wire: cell to cell, 30 um
Cw_limp limp gnd 10f    ; wire: cell 2 to data_buf and the filter, 50 um
Cw_limn limn gnd 10f    ; wire: cell 2 to data_buf and the filter, 50 um
Cw_dp dp gnd 8f         ; wire: data_buf to latch M, 40 um
Cw_dn dn gnd 8f         ; wire: data_buf to latch M, 40 um
Cw_mp mp gnd 6f         ; wire: latch M to latch S, 30 um
Cw_mn mn gnd 6f         ; wire: latch M to latch S, 30 um
Cw_sp sp gnd 6f         ; wire: latch S to cml_out, 30 um
Cw_sn sn gnd 6f         ; wire: latch S to cml_out, 30 um
Cw_ckp ckp gnd 15f      ; wire: clock to both latches, 75 um
Cw_ckn ckn gnd 15f      ; wire: clock to both latches, 75 um
Cw_vcs vcs gnd 50f      ; wire: bias net to every block, 250 um
.ends rx_open
