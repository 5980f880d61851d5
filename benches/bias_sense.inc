* bias cell sense copies

* Read the start-up branch from a copy of MSU, because extraction renumbers the bias cell's
* devices. The copy's terminals follow the labelled nets su and pbias through VCVS, so it draws
* nothing from the circuit, and its current is the one its source VCVS carries. It has no sa,
* sb or sd, as the extracted MSU has none. Under mismatch it draws its own sample.

* copy MSU, the start-up branch
.subckt start_sense VSS SU PBIAS
Esource s 0 VSS 0 1
Egate g 0 SU 0 1
Edrain d 0 PBIAS 0 1
Ebody b 0 VSS 0 1
XMSU d g s b sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 $ as MSU
.ends start_sense
