* ----------------------------------------------------------------------------
* lsup_scc_1.cdl   SCC low-to-high level shifter, Y = !A
* ----------------------------------------------------------------------------
* Reading scc_r99 of benches/scc_readings.cdl at point de/e01730 of its
* differential evolution (make scc-study, datasheet section 15).

.SUBCKT lsup_scc_1 A VDDL VGND VPWR Y

* MP1 / MP2: variable current sources in series above the headers, gates on L and R
XMP1 SL L    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.475 L=0.5
XMP2 SR R    VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.475 L=0.5

* MP3 / MP4: headers, gates on the other branch's node
XMP3 HL R    SL   VPWR sky130_fd_pr__pfet_01v8_hvt W=0.8   L=0.345
XMP4 HR L    SR   VPWR sky130_fd_pr__pfet_01v8_hvt W=0.8   L=0.345

* MP5 / MP6: main pull-ups, cross-coupled from R and L below the diodes
XMP5 LT R    HL   VPWR sky130_fd_pr__pfet_01v8_hvt W=0.58  L=0.2
XMP6 RT L    HR   VPWR sky130_fd_pr__pfet_01v8_hvt W=0.58  L=0.2

* MP7 / MP8: diodes inside the feedback loop, gates on their drains L and R
XMP7 L  L    LT   VPWR sky130_fd_pr__pfet_01v8_hvt W=0.75  L=0.18
XMP8 R  R    RT   VPWR sky130_fd_pr__pfet_01v8_hvt W=0.75  L=0.18

* MN1: pull-down of L; MN2: pass transistor from A to R, gate on VDDL
XMN1 L  A    VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.76  L=0.755
XMN2 R  VDDL A    VGND sky130_fd_pr__nfet_01v8_lvt W=5.68  L=0.56

* output inverter with split gates: MPO on RT above MP8, MNO on R below it
XMPO Y  RT   VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1.61  L=0.18
XMNO Y  R    VGND VGND sky130_fd_pr__nfet_01v8     W=0.62  L=0.18

.ENDS lsup_scc_1
