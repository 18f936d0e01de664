* Kuscap top level, hand-written SPICE (the leaves are xschem schematics in cells/,
* netlisted by `make netlist` to build/xschem/).
* Ports: VDD VSS IBIAS (bench 1 uA in) VREF (bench mid-supply) IN (filter input,
* fed through the source impedance) CX (the emulated 2 nF node) OUT (buffered output).
*
* The OTRA's inner ground REF is the buffer's output, its copy of CX: this is the
* bootstrapped OTRA ground that keeps R1 free of signal at DC (architecture, choice 1).
* REF drives the output pole kuscap_out (RO into CO, about 2 kHz, node PO), which holds
* the stop band where the emulated capacitor fades (design note 13); the output driver
* kuscap_drv, a unity-gain amplifier, copies PO to OUT, so that OUT can charge the next
* stage's switched sampler (design note 32).
* kuscap_core joins the OTRA with its network (R1, R2, CL, Cs with RC, the body dummy CD):
* the cell drawn as one layout (layout/kuscap_core.tcl). Three of its nets are in two
* pieces, each piece a port, and kuscap joins them: O (the network's side) and OD (the
* OTRA's output), VP and VPO, VN and VNO (what each port amplifier drives, and its
* output). The loop benches cut them apart there, on the schematic or the extracted core.
.subckt kuscap_core VDD VSS IB_OTRA VREF CX O REF OD VPO VP VNO VN
xotra VDD VSS IB_OTRA P N OD REF VPO VP VNO VN kuscap_otra
xnet CX O N P VREF VSS kuscap_net
.ends kuscap_core

.subckt kuscap VDD VSS IBIAS VREF IN CX OUT
xbias VDD VSS IBIAS IB_OTRA IB_BUF IB_DRV kuscap_bias
xcore VDD VSS IB_OTRA VREF CX O REF O VP VP VN VN kuscap_core
xbuf VDD VSS IB_BUF CX REF REF kuscap_buf
xout REF PO VREF VSS kuscap_out
xdrv VDD VSS IB_DRV PO OUT OUT kuscap_drv
xrs IN CX VSS kuscap_rs
.ends kuscap
