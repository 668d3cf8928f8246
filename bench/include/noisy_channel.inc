* ----------------------------------------------------------------------------
* noisy_channel.inc  channel, IF burst and injected noise of the noisy packets
* ----------------------------------------------------------------------------
* The deck sets amp and seed, and adds the envelope venv, EN (ven) and RANGE
* (vrange). EN and RANGE carry dc values for .noise.

.include ../../ip/ook_wake.spice

.param fif     = 1meg
.param carrier = 1
.param sigma   = 1n

* supply and reference
vdd    vdd   0     {vdd}
ibias  vdd   ibias 1u

* IF burst through 1 kohm each side
bifp   srcp  0     v = {vdd/2} + {carrier*amp/2}*v(env)*sin(6.283185307*{fif}*time)
bifn   srcn  0     v = {vdd/2} - {carrier*amp/2}*v(env)*sin(6.283185307*{fif}*time)
rsp    srcp  ifp   1k
rsn    srcn  ifn   1k

xdut   vdd 0 ifp ifn ibias en range chip ook_wake
cload  chip  0     0.5p

* injected noise, held for 2 us a sample
* ngspice re-seeds trrandom from the .option seed of the header at every
* reset and ignores rndseed, so the seed cannot be changed in the deck.
* Instead every source draws in every run and the seed gives one of them a
* nonzero amplitude. The sources draw in turn from one stream, so each seed
* has its own samples, and the eight draws a step keep the gaussian pairs
* aligned from one pass to the next.
.csparam noise_seed = {seed}
inoise1 xdut.dp xdut.dn dc 0 trrandom(2 2u 0 {sigma*(seed==1)} 0)
inoise2 xdut.dp xdut.dn dc 0 trrandom(2 2u 0 {sigma*(seed==2)} 0)
inoise3 xdut.dp xdut.dn dc 0 trrandom(2 2u 0 {sigma*(seed==3)} 0)
inoise4 xdut.dp xdut.dn dc 0 trrandom(2 2u 0 {sigma*(seed==4)} 0)
inoise5 xdut.dp xdut.dn dc 0 trrandom(2 2u 0 {sigma*(seed==5)} 0)
inoise6 xdut.dp xdut.dn dc 0 trrandom(2 2u 0 {sigma*(seed==6)} 0)
inoise7 xdut.dp xdut.dn dc 0 trrandom(2 2u 0 {sigma*(seed==7)} 0)
inoise8 xdut.dp xdut.dn dc 0 trrandom(2 2u 0 {sigma*(seed==8)} 0)

* noise reference source, apart from the circuit
vnref  nref  0     dc 0 ac 1
rnref  nref  0     1meg
