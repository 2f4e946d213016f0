* latch_held: the holding slave latch set in one state
* With the clock held (chain_held.inc) the slave latch holds whatever it has; its operating point
* also has a metastable solution between its two states, where gmin stepping can land. 3 mA into
* sn and out of sp, more than its 4 mA tail can balance, leaves one operating point, sn high.
* Each held-clock deck places it on its own path to the latch: Xhold <sp> <sn> latch_held.
.subckt latch_held sp sn
Ilatchn 0 sn dc 3m      ; into sn: past the tail's balance (2 mA left 2 of 120 offset samples near it)
Ilatchp sp 0 dc 3m      ; out of sp: the same, the other side
.ends latch_held
