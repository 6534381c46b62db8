* Substrate coupling monitor top level

.subckt submon VDD GNDL LOGND PROBE0 PROBE1 PROBE2 PROBE3 SUB LO IFOUT IFOUTN
+ SER0 SER1 SER2 SER3 SH0 SH1 SH2 SH3 SERREF SHREF

* BLOCKS
xbias VDD GNDL VBN VBP VBR bias
xmux PROBE0 PROBE1 PROBE2 PROBE3 PSEL PREF GNDL SER0 SER1 SER2 SER3 SH0 SH1 SH2 SH3 SERREF SHREF
+ probe_mux
xin VDD GNDL PSEL PREF VBP RFP RFN infollow
xmix VDD GNDL RFP RFN LOP LON VBN VBP OUTP OUTN mixer_core
xlo VDD GNDL LOGND LO VBR LOP LON lo_buffer
xout VDD GNDL OUTP OUTN VBN IFOUT IFOUTN out_driver

* DEEP N-WELL JUNCTIONS
* DNW of about 200 um by 200 um, p-well inside about half of it
xdpw GNDL VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=20000 perim=600
* The junction to the substrate is its capacitance in the kit's ps2dn model
* at 1.8 V of reverse bias, scaled by the corner's sw_dnw_sub_cj (1.99 pF at
* tt). It has no supply or temperature term, so at ff_hot it is 1.61 pF
* against the diode's 1.49 pF. The kit's ps2dn diode is not used: its series
* resistance, divided by an area in um2, is 2.25e-14 ohm, and in ngspice it
* drew 0.29 mA behind 50 ohm at 0.1 V, slowed every run with a probe signal
* two to four times and voided .noise totals. SUB is the substrate under the
* DNW, which benches tie to their substrate node.
cdps SUB VDD {sw_dnw_sub_cj*2.573e-8}

* WIRE LOADS BETWEEN BLOCKS
cw_psel PSEL GNDL 10f
cw_pref PREF GNDL 10f
cw_rfp RFP GNDL 30f
cw_rfn RFN GNDL 30f
cw_lop LOP GNDL 25f
cw_lon LON GNDL 25f
cw_outp OUTP GNDL 15f
cw_outn OUTN GNDL 15f
cw_vbn VBN GNDL 100f
cw_vbp VBP VDD 100f
cw_vbr VBR GNDL 100f
cw_ifout IFOUT GNDL 20f
cw_ifoutn IFOUTN GNDL 20f
cw_lo LO LOGND 30f

.ends submon
