* fieref model blocks: one HBT cluster, the pair at equal currents, one rppd unit
.include model_blocks.inc

* ONE CLUSTER
xcluster va 0 model_cluster
icluster 0 va 5u

* THE PAIR
* one source feeds both sides through a unity current mirror, so the currents are equal
ipair 0 pin 5u
vpair pin pa 0
fpair 0 pc vpair 1
xpair pa pc 0 model_pair

* ONE UNIT
* at R2's bias, carrying a branch current
vunit ua 0 0.6
xunit ua ub 0 model_unit
iunit ub 0 5u

* the sparse solver, as in the small-signal decks
.option sparse

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
foreach temperature -40 -25 -10 5 20 27 35 50 65 80 95 105
  option temp=$temperature
  dc icluster 2u 12u 1u
  wrdata model_cluster_{$temperature}.dat v(va)
  destroy all
  dc ipair 2u 12u 1u
  let dvbe = v(pa) - v(pc)
  wrdata model_pair_{$temperature}.dat dvbe
  destroy all
  dc iunit 2u 12u 1u
  let drop = v(ua) - v(ub)
  wrdata model_unit_{$temperature}.dat drop
  destroy all
end
.endc
.end
