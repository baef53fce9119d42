* horizonclock: the levels above the leaf cells. They join the eleven leaf cells and the coil model; the logic's
* outputs (codes, enables, DIVRST, CMPCK) reach the analog blocks through kit buffers, as they will from the
* synthesised logic. Every bench that needs more than one block .includes this file; signoff lists leaf cells only.
*
* pll_front: bias, reference buffer, PFD, lock detector, pump, filter, window comparators and the logic's buffers.
* pll_osc:   the oscillator with its coil, the output buffer and the dividers.
* pll_core:  both, the whole loop. The settling run of bench loop puts a behavioural oscillator and divider
*            (spice/vcodiv_behav.spice) in the place of pll_osc.

.subckt pll_front VDD VSS REFIN ENA PORB
+ LCB4 LCB3 LCB2 LCB1 LCB0 LFB6 LFB5 LFB4 LFB3 LFB2 LFB1 LFB0 LICP2 LICP1 LICP0
+ LVCOEN LCPEN LPRE LDIVRST LCMPCK
+ CB4 CB3 CB2 CB1 CB0 FB6 FB5 FB4 FB3 FB2 FB1 FB0 VCOEN DIVRST IBVCO IBBUF
+ DIV REFCK CLKSYS INWIN ABOVE BELOW UP DN VCTRL
* logic outputs through kit buffers (the logic's own output stage)
xbcb4 CB4 LCB4 VDD VSS sg13g2_buf_1
xbcb3 CB3 LCB3 VDD VSS sg13g2_buf_1
xbcb2 CB2 LCB2 VDD VSS sg13g2_buf_1
xbcb1 CB1 LCB1 VDD VSS sg13g2_buf_1
xbcb0 CB0 LCB0 VDD VSS sg13g2_buf_1
xbfb6 FB6 LFB6 VDD VSS sg13g2_buf_1
xbfb5 FB5 LFB5 VDD VSS sg13g2_buf_1
xbfb4 FB4 LFB4 VDD VSS sg13g2_buf_1
xbfb3 FB3 LFB3 VDD VSS sg13g2_buf_1
xbfb2 FB2 LFB2 VDD VSS sg13g2_buf_1
xbfb1 FB1 LFB1 VDD VSS sg13g2_buf_1
xbfb0 FB0 LFB0 VDD VSS sg13g2_buf_1
xbicp2 ICP2 LICP2 VDD VSS sg13g2_buf_1
xbicp1 ICP1 LICP1 VDD VSS sg13g2_buf_1
xbicp0 ICP0 LICP0 VDD VSS sg13g2_buf_1
xbvcoen VCOEN LVCOEN VDD VSS sg13g2_buf_1
xbcpen CPEN LCPEN VDD VSS sg13g2_buf_1
xbpre PRE LPRE VDD VSS sg13g2_buf_1
xbdivrst DIVRST LDIVRST VDD VSS sg13g2_buf_2
xbcmpck CMPCK LCMPCK VDD VSS sg13g2_buf_1
* bias and reference path (run from the chip's ENA and PORB, never from the logic). IBCMP is a spare output:
* the StrongARM comparators are dynamic and take no bias current; a PMOS mirror output tied to its own supply
* carries none.
xbias VDD VSS ENA IBCP IBVCO IBBUF VDD VLO VMID VHI bias
xrefbuf VDD VSS REFIN REFCK CLKSYS ENA PORB refbuf
* phase detector (held in reset with the dividers), lock detector, pump and filter
xpfd VDD VSS REFCK DIV UP UPB DN DNB DIVRST pfd
xlockdet VDD VSS UP DN REFCK INWIN lockdet
xcp VDD VSS UP UPB DN DNB IBCP VMID ICP2 ICP1 ICP0 CPEN PRE VCTRL cp
xlpf VCTRL VSS lpf
* drift sensing on the control voltage
xcmpwin VDD VSS VCTRL CMPCK VLO VHI ABOVE BELOW cmpwin
.ends pll_front

.subckt pll_osc VDD VSS VCTRL CB4 CB3 CB2 CB1 CB0 FB6 FB5 FB4 FB3 FB2 FB1 FB0 IBVCO VCOEN IBBUF DIVRST
+ CKP CKN DIV CNTCK
* oscillator, its coil (pi model, outside the drawn cell; centre tap CT fed by the cell) and the output buffer
xvco VDD VSS OUTP OUTN VCTRL CB4 CB3 CB2 CB1 CB0 FB6 FB5 FB4 FB3 FB2 FB1 FB0 IBVCO VCOEN CT vco
xcoil OUTP OUTN CT VSS coil
xoutbuf VDD VSS OUTP OUTN IBBUF CKP CKN CKDIV outbuf
* dividers: CML divide-by-2, then divide-by-16 with retimed DIV and CNTCK for the band search
xdiv2 VDD VSS CKDIV D2 DIVRST div2
xdiv16 VDD VSS D2 DIV CNTCK DIVRST div16
.ends pll_osc

.subckt pll_core VDD VSS REFIN ENA PORB
+ LCB4 LCB3 LCB2 LCB1 LCB0 LFB6 LFB5 LFB4 LFB3 LFB2 LFB1 LFB0 LICP2 LICP1 LICP0
+ LVCOEN LCPEN LPRE LDIVRST LCMPCK
+ CKP CKN REFCK CLKSYS DIV CNTCK INWIN ABOVE BELOW UP DN VCTRL
xfront VDD VSS REFIN ENA PORB
+ LCB4 LCB3 LCB2 LCB1 LCB0 LFB6 LFB5 LFB4 LFB3 LFB2 LFB1 LFB0 LICP2 LICP1 LICP0
+ LVCOEN LCPEN LPRE LDIVRST LCMPCK
+ CB4 CB3 CB2 CB1 CB0 FB6 FB5 FB4 FB3 FB2 FB1 FB0 VCOEN DIVRST IBVCO IBBUF
+ DIV REFCK CLKSYS INWIN ABOVE BELOW UP DN VCTRL pll_front
xosc VDD VSS VCTRL CB4 CB3 CB2 CB1 CB0 FB6 FB5 FB4 FB3 FB2 FB1 FB0 IBVCO VCOEN IBBUF DIVRST
+ CKP CKN DIV CNTCK pll_osc
.ends pll_core
