servo block bench (device probes, run with --schematic): junction leakage of each high-impedance node
* OTA balanced (SENSE = REF = VMID), SHORT = 0, FB held at VMID. For each node: the sum of the magnitudes of
* the junction currents of the diffusions on it, against the DC current of the branch through it, in percent
* (leak_pct_NODE; the budget is 1 % at ff_hot). Nodes: FB, the pair drains NS/NR, the copies' drains
* NSC/NRC/POC/PDC (NSC and POC also hold the sources of every current-split unit), the split units' drains
* on FB's side NSF/POF and on the dumped side NSD/POD, the PMOS diode PD, the tail T (the tail drains and
* the pair's sources). ijfb_pa: FB's own junctions, net, signed as current into FB (the p+ drain of MPOC
* brings current in, the n+ drains of MNSC and MSW take it out; ngspice reports a reverse-biased
* junction's ibd as negative for both device types); ifb_bal_pa: all of FB's current with the OTA
* balanced (its junctions, the leakage of the other nodes as it reaches FB, and systematic offset).
.option num_threads=1
* gmin defaults to 1e-12 S across every junction: ~1 pA per junction at 1 V, ten times FB's budget
.option gmin=1e-18
.param vmid={vdd/2}
vdd vdd 0 {vdd}
vss vss 0 0
vsrc vsn 0 {vmid}
rtap vsn sense 45k
vref vrn 0 {vmid}
rref vrn ref 1k
vfb fb 0 {vmid}
vcb cbn 0 {vmid}
rcb cbn cb 100k
ib ib 0 50n
vshort short 0 0
vfast fast 0 0
xdut vdd vss sense ref fb cb ib short fast servo
.control
set num_threads=1
op
let ib0 = i(vfb)*1e12
echo "ifb_bal_pa = $&ib0"
let br_fb = abs(@m.xdut.xmnsc.msky130_fd_pr__nfet_01v8[id])
let lk_fb = abs(@m.xdut.xmnsc.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xdut.xmpoc.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xdut.xmsw.msky130_fd_pr__nfet_01v8[ibd])
let pc_fb = 100*lk_fb/br_fb
echo "leak_pct_fb = $&pc_fb"
let br_ns = abs(@m.xdut.xmns1.msky130_fd_pr__nfet_01v8[id])
let lk_ns = abs(@m.xdut.xmns1.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xdut.xmps.msky130_fd_pr__pfet_01v8[ibd])
let pc_ns = 100*lk_ns/br_ns
echo "leak_pct_ns = $&pc_ns"
let br_nr = abs(@m.xdut.xmnr1.msky130_fd_pr__nfet_01v8[id])
let lk_nr = abs(@m.xdut.xmnr1.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xdut.xmpr.msky130_fd_pr__pfet_01v8[ibd])
let pc_nr = 100*lk_nr/br_nr
echo "leak_pct_nr = $&pc_nr"
let br_nsc = abs(@m.xdut.xmns2.msky130_fd_pr__nfet_01v8[id])
let lk_nsc = abs(@m.xdut.xmns2.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xdut.xmxn.msky130_fd_pr__nfet_01v8[ibs]) + abs(@m.xdut.xmxnd.msky130_fd_pr__nfet_01v8[ibs])
let pc_nsc = 100*lk_nsc/br_nsc
echo "leak_pct_nsc = $&pc_nsc"
let br_nrc = abs(@m.xdut.xmnr2.msky130_fd_pr__nfet_01v8[id])
let lk_nrc = abs(@m.xdut.xmnr2.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xdut.xmnrc.msky130_fd_pr__nfet_01v8[ibs])
let pc_nrc = 100*lk_nrc/br_nrc
echo "leak_pct_nrc = $&pc_nrc"
let br_poc = abs(@m.xdut.xmpo.msky130_fd_pr__pfet_01v8[id])
let lk_poc = abs(@m.xdut.xmpo.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xdut.xmxp.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xdut.xmxpd.msky130_fd_pr__pfet_01v8[ibs])
let pc_poc = 100*lk_poc/br_poc
echo "leak_pct_poc = $&pc_poc"
let br_nsf = abs(@m.xdut.xmxn.msky130_fd_pr__nfet_01v8[id])
let lk_nsf = abs(@m.xdut.xmxn.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xdut.xmnsc.msky130_fd_pr__nfet_01v8[ibs])
let pc_nsf = 100*lk_nsf/br_nsf
echo "leak_pct_nsf = $&pc_nsf"
let br_nsd = abs(@m.xdut.xmxnd.msky130_fd_pr__nfet_01v8[id])
let lk_nsd = abs(@m.xdut.xmxnd.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xdut.xmnsd.msky130_fd_pr__nfet_01v8[ibs])
let pc_nsd = 100*lk_nsd/br_nsd
echo "leak_pct_nsd = $&pc_nsd"
let br_pof = abs(@m.xdut.xmxp.msky130_fd_pr__pfet_01v8[id])
let lk_pof = abs(@m.xdut.xmxp.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xdut.xmpoc.msky130_fd_pr__pfet_01v8[ibs])
let pc_pof = 100*lk_pof/br_pof
echo "leak_pct_pof = $&pc_pof"
let br_pod = abs(@m.xdut.xmxpd.msky130_fd_pr__pfet_01v8[id])
let lk_pod = abs(@m.xdut.xmxpd.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xdut.xmpod.msky130_fd_pr__pfet_01v8[ibs])
let pc_pod = 100*lk_pod/br_pod
echo "leak_pct_pod = $&pc_pod"
let br_pdc = abs(@m.xdut.xmpd.msky130_fd_pr__pfet_01v8[id])
let lk_pdc = abs(@m.xdut.xmpd.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xdut.xmpdc.msky130_fd_pr__pfet_01v8[ibs])
let pc_pdc = 100*lk_pdc/br_pdc
echo "leak_pct_pdc = $&pc_pdc"
let br_pd = abs(@m.xdut.xmpd.msky130_fd_pr__pfet_01v8[id])
let lk_pd = abs(@m.xdut.xmnrc.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xdut.xmpdc.msky130_fd_pr__pfet_01v8[ibd])
let pc_pd = 100*lk_pd/br_pd
echo "leak_pct_pd = $&pc_pd"
let br_t = abs(@m.xdut.xmtn.msky130_fd_pr__pfet_01v8[id])
let lk_t = abs(@m.xdut.xmtn.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xdut.xmtf.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xdut.xmps.msky130_fd_pr__pfet_01v8[ibs]) + abs(@m.xdut.xmpr.msky130_fd_pr__pfet_01v8[ibs])
let pc_t = 100*lk_t/br_t
echo "leak_pct_t = $&pc_t"
let jfb = -(@m.xdut.xmpoc.msky130_fd_pr__pfet_01v8[ibd]) + (@m.xdut.xmnsc.msky130_fd_pr__nfet_01v8[ibd]) + (@m.xdut.xmsw.msky130_fd_pr__nfet_01v8[ibd])
let jfbp = jfb*1e12
echo "ijfb_pa = $&jfbp"
.endc
.end
