det_offset
* ----------------------------------------------------------------------------
* det_offset.sp  detector output offset under mismatch
* ----------------------------------------------------------------------------
* Ideal sources stand for the bias block (IDET, VCAS, NTAIL) and ook_ctrl
* (FAST, FASTB). Run with --samples N for the mismatch spread of dp - dn.

vdd   vdd  0 {vdd}
iidet vdd  idet 0.25u
vcas  vcas 0    0.6
vifp  ifs  0    0.9 ac 1
rifp  ifs ifp 1k
vifn  ifsn 0    0.9 ac 1 180
rifn  ifsn ifn 1k
iinj  dp 0 dc 0 ac 0
xdut  vdd 0 ifp ifn dp dn idet vcas sq_det
btk   tk 0 v=temper+273.15
xbb   vdd 0 dp dn bbp bbn ntail fast fastb bb_amp
* NTAIL from a copy of the bias block's tail diode and its four source units
iibb   vdd   ntail 0.25u
xmtd   ntail ntail nts   0     sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrtd0  nts   rtd1  0     sky130_fd_pr__res_high_po w=0.35 l=161.5
xrtd1  rtd1  rtd2  0     sky130_fd_pr__res_high_po w=0.35 l=161.5
xrtd2  rtd2  rtd3  0     sky130_fd_pr__res_high_po w=0.35 l=161.5
xrtd3  rtd3  0     0     sky130_fd_pr__res_high_po w=0.35 l=161.5
vfast fast 0    {vdd}
vfstb fastb 0   0

.control
op
let offset = (v(dp) - v(dn))*1000
let vrl = v(vdd) - v(dp)
echo "offset_mv = $&offset"
echo "v_rl = $&vrl"
let relmis = offset/vrl/10
echo "mis_pct = $&relmis"
let vns = v(xdut.ns)
let vnr = v(xdut.nr)
let vgscas = v(vcas) - v(xdut.ns)
let vdscas = v(dp) - v(xdut.ns)
let videt = v(idet)
let ut4 = 4*8.617e-5*v(tk)
echo "vds_m1 = $&vns"
echo "vds_replica = $&vnr"
echo "vgs_cas = $&vgscas"
echo "vds_cas = $&vdscas"
echo "v_idet = $&videt"
echo "four_ut = $&ut4"
set ut4 = "$&ut4"
dc vcas 0.2 2.0 0.005
let m1m = v(xdut.ns) - $ut4
let casm = v(dp) - 0.04 - v(xdut.ns) - $ut4
meas dc vcasmin when m1m=0 cross=1
meas dc vcasmax when casm=0 cross=last
echo "vcas_min = $&vcasmin"
echo "vcas_max = $&vcasmax"
ac dec 20 1k 100meg
let hin = mag(v(xdut.ga))
meas ac hmax max hin
let hl = hmax/sqrt(2)
meas ac fin when hin=hl
let fink = fin/1000
echo "f_hp_khz = $&fink"
echo "gate_over_if = $&hmax"
alter vifp acmag=0
alter vifn acmag=0
alter iinj acmag=1
ac dec 20 1k 100meg
let zout = mag(v(dn)-v(dp))
meas ac z0 find zout at=1k
let zl = z0/sqrt(2)
meas ac fout when zout=zl
let foutk = fout/1000
echo "f_out_khz = $&foutk"
let rlk = z0/1000
echo "rl_kohm = $&rlk"
.endc

.end
