* hohga_bias_ref: IC1 reference, I_out = 36 IBIAS I_P/I_N from a delta-VBE cell, a VBE/R cell and a translinear divider
*
* VDD   3.0 to 3.6 V
* IBIAS 20 uA drawn out of the pin by an external sink; the pin sits on the cell's own diode,
*       about 1.5 V below VDD
* OUT   NMOS sink, about 0.42 mA at 27 C, tt; held near 0.82 V by the core
*
* I_P = dVBE/R and I_N = VBE/(5 R) - I_P use the same rppd unit, so the sheet cancels in
* I_P/I_N, and the divider gives I_out = 36 IBIAS I_P/I_N. Every npn13G2 collector sits near
* one VBE above its emitter: the kit models avalanche, which adds a few percent to a collector
* at 2 V.

.subckt hohga_bias_ref VDD VSS IBIAS OUT

* IBIAS diode and copies
xmbias IBIAS IBIAS VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1
xmvbe_feed vbe_top IBIAS VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1
xmloop_feed loop_top IBIAS VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1
xmrail_feed rail IBIAS VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1

* delta-VBE cell, one unit against eight
* ptat_cascode, one VBE and one VGS up, biases every NMOS cascode of the cell
xmptat_diode ptat_gate ptat_gate VDD VDD sg13_hv_pmos w=2u l=8u ng=1 m=4
xmptat_feed ptat_cascode ptat_gate VDD VDD sg13_hv_pmos w=2u l=8u ng=1 m=4
xnptat_shift ptat_cascode ptat_cascode ptat_base VSS sg13_hv_nmos w=10u l=2u ng=1 m=1
xqptat_unit ptat_base ptat_base VSS VSS npn13G2 Nx=1
xnptat_cascode ptat_gate ptat_cascode ptat_collector VSS sg13_hv_nmos w=10u l=2u ng=1 m=1
xqptat_eight_1 ptat_collector ptat_base ptat_emitter VSS npn13G2 Nx=1
xqptat_eight_2 ptat_collector ptat_base ptat_emitter VSS npn13G2 Nx=1
xqptat_eight_3 ptat_collector ptat_base ptat_emitter VSS npn13G2 Nx=1
xqptat_eight_4 ptat_collector ptat_base ptat_emitter VSS npn13G2 Nx=1
xqptat_eight_5 ptat_collector ptat_base ptat_emitter VSS npn13G2 Nx=1
xqptat_eight_6 ptat_collector ptat_base ptat_emitter VSS npn13G2 Nx=1
xqptat_eight_7 ptat_collector ptat_base ptat_emitter VSS npn13G2 Nx=1
xqptat_eight_8 ptat_collector ptat_base ptat_emitter VSS npn13G2 Nx=1
* R, four units
xrptat_1 ptat_emitter ptat_string_1 VSS rppd w=1u l=10u b=0
xrptat_2 ptat_string_1 ptat_string_2 VSS rppd w=1u l=10u b=0
xrptat_3 ptat_string_2 ptat_string_3 VSS rppd w=1u l=10u b=0
xrptat_4 ptat_string_3 VSS VSS rppd w=1u l=10u b=0

* I_P copies
xmptat_sink sink_ptat ptat_gate VDD VDD sg13_hv_pmos w=2u l=8u ng=1 m=4
xmptat_subtract difference ptat_gate VDD VDD sg13_hv_pmos w=2u l=8u ng=1 m=4

* VBE/R_C cell: unit npn at IBIAS, NMOS follower
xnvbe_cascode vbe_top ptat_cascode vbe_collector VSS sg13_hv_nmos w=10u l=2u ng=1 m=4
xqvbe vbe_collector vbe_base VSS VSS npn13G2 Nx=1
xnvbe_follower difference vbe_top vbe_base VSS sg13_hv_nmos w=10u l=2u ng=1 m=3
* loop compensation, 1 pF; the loop oscillates with 0.1 pF and settles with 0.2 pF
xcvbe vbe_top VSS cap_cmim w=26u l=26u
* R_C, twenty units (k = 5)
xrvbe_1 vbe_base vbe_string_1 VSS rppd w=1u l=10u b=0
xrvbe_2 vbe_string_1 vbe_string_2 VSS rppd w=1u l=10u b=0
xrvbe_3 vbe_string_2 vbe_string_3 VSS rppd w=1u l=10u b=0
xrvbe_4 vbe_string_3 vbe_string_4 VSS rppd w=1u l=10u b=0
xrvbe_5 vbe_string_4 vbe_string_5 VSS rppd w=1u l=10u b=0
xrvbe_6 vbe_string_5 vbe_string_6 VSS rppd w=1u l=10u b=0
xrvbe_7 vbe_string_6 vbe_string_7 VSS rppd w=1u l=10u b=0
xrvbe_8 vbe_string_7 vbe_string_8 VSS rppd w=1u l=10u b=0
xrvbe_9 vbe_string_8 vbe_string_9 VSS rppd w=1u l=10u b=0
xrvbe_10 vbe_string_9 vbe_string_10 VSS rppd w=1u l=10u b=0
xrvbe_11 vbe_string_10 vbe_string_11 VSS rppd w=1u l=10u b=0
xrvbe_12 vbe_string_11 vbe_string_12 VSS rppd w=1u l=10u b=0
xrvbe_13 vbe_string_12 vbe_string_13 VSS rppd w=1u l=10u b=0
xrvbe_14 vbe_string_13 vbe_string_14 VSS rppd w=1u l=10u b=0
xrvbe_15 vbe_string_14 vbe_string_15 VSS rppd w=1u l=10u b=0
xrvbe_16 vbe_string_15 vbe_string_16 VSS rppd w=1u l=10u b=0
xrvbe_17 vbe_string_16 vbe_string_17 VSS rppd w=1u l=10u b=0
xrvbe_18 vbe_string_17 vbe_string_18 VSS rppd w=1u l=10u b=0
xrvbe_19 vbe_string_18 vbe_string_19 VSS rppd w=1u l=10u b=0
xrvbe_20 vbe_string_19 VSS VSS rppd w=1u l=10u b=0

* I_N = I_C - I_P
xmdifference_diode difference difference VDD VDD sg13_hv_pmos w=8u l=8u ng=1 m=1
xmdifference_copy sink_difference difference VDD VDD sg13_hv_pmos w=8u l=8u ng=1 m=1

* NMOS sinks for the divider
xnsink_ptat_diode sink_ptat sink_ptat VSS VSS sg13_hv_nmos w=8u l=8u ng=1 m=1
xnsink_ptat loop_ptat sink_ptat VSS VSS sg13_hv_nmos w=8u l=8u ng=1 m=1
xnsink_difference_diode sink_difference sink_difference VSS VSS sg13_hv_nmos w=8u l=8u ng=1 m=1
xnsink_difference loop_difference sink_difference VSS VSS sg13_hv_nmos w=8u l=8u ng=1 m=1

* follower collector rail, two VBE
xqrail_upper rail rail rail_middle VSS npn13G2 Nx=1
xqrail_lower rail_middle rail_middle VSS VSS npn13G2 Nx=1

* translinear divider, eight units per junction
* VBE(IBIAS) + VBE(I_P) = VBE(I_N) + VBE(I_out/36)
xnloop_cascode loop_top ptat_cascode loop_collector VSS sg13_hv_nmos w=10u l=2u ng=1 m=4
* loop compensation, 1 pF, as for vbe_top
xcloop loop_top VSS cap_cmim w=26u l=26u
xqloop_bias_1 loop_collector loop_ptat VSS VSS npn13G2 Nx=1
xqloop_bias_2 loop_collector loop_ptat VSS VSS npn13G2 Nx=1
xqloop_bias_3 loop_collector loop_ptat VSS VSS npn13G2 Nx=1
xqloop_bias_4 loop_collector loop_ptat VSS VSS npn13G2 Nx=1
xqloop_bias_5 loop_collector loop_ptat VSS VSS npn13G2 Nx=1
xqloop_bias_6 loop_collector loop_ptat VSS VSS npn13G2 Nx=1
xqloop_bias_7 loop_collector loop_ptat VSS VSS npn13G2 Nx=1
xqloop_bias_8 loop_collector loop_ptat VSS VSS npn13G2 Nx=1
xqloop_ptat_1 rail loop_top loop_ptat VSS npn13G2 Nx=1
xqloop_ptat_2 rail loop_top loop_ptat VSS npn13G2 Nx=1
xqloop_ptat_3 rail loop_top loop_ptat VSS npn13G2 Nx=1
xqloop_ptat_4 rail loop_top loop_ptat VSS npn13G2 Nx=1
xqloop_ptat_5 rail loop_top loop_ptat VSS npn13G2 Nx=1
xqloop_ptat_6 rail loop_top loop_ptat VSS npn13G2 Nx=1
xqloop_ptat_7 rail loop_top loop_ptat VSS npn13G2 Nx=1
xqloop_ptat_8 rail loop_top loop_ptat VSS npn13G2 Nx=1
xqloop_difference_1 rail loop_top loop_difference VSS npn13G2 Nx=1
xqloop_difference_2 rail loop_top loop_difference VSS npn13G2 Nx=1
xqloop_difference_3 rail loop_top loop_difference VSS npn13G2 Nx=1
xqloop_difference_4 rail loop_top loop_difference VSS npn13G2 Nx=1
xqloop_difference_5 rail loop_top loop_difference VSS npn13G2 Nx=1
xqloop_difference_6 rail loop_top loop_difference VSS npn13G2 Nx=1
xqloop_difference_7 rail loop_top loop_difference VSS npn13G2 Nx=1
xqloop_difference_8 rail loop_top loop_difference VSS npn13G2 Nx=1
xnloop_out_cascode loop_out ptat_cascode loop_out_collector VSS sg13_hv_nmos w=10u l=2u ng=1 m=2
xqloop_out_1 loop_out_collector loop_difference VSS VSS npn13G2 Nx=1
xqloop_out_2 loop_out_collector loop_difference VSS VSS npn13G2 Nx=1
xqloop_out_3 loop_out_collector loop_difference VSS VSS npn13G2 Nx=1
xqloop_out_4 loop_out_collector loop_difference VSS VSS npn13G2 Nx=1
xqloop_out_5 loop_out_collector loop_difference VSS VSS npn13G2 Nx=1
xqloop_out_6 loop_out_collector loop_difference VSS VSS npn13G2 Nx=1
xqloop_out_7 loop_out_collector loop_difference VSS VSS npn13G2 Nx=1
xqloop_out_8 loop_out_collector loop_difference VSS VSS npn13G2 Nx=1

* output mirror, 1:36
xmout_diode loop_out loop_out VDD VDD sg13_hv_pmos w=8u l=8u ng=1 m=1
xmout_copy out_gate loop_out VDD VDD sg13_hv_pmos w=8u l=8u ng=1 m=1
xnout_diode out_gate out_gate VSS VSS sg13_hv_nmos w=8u l=8u ng=1 m=1
xnout OUT out_gate VSS VSS sg13_hv_nmos w=8u l=8u ng=1 m=36

* start-up
* With the cell off, sink_ptat is at VSS, start rises and the kick pulls the PTAT mirror on.
xmstart_pull start IBIAS VDD VDD sg13_hv_pmos w=1u l=10u ng=1 m=1
xnstart_sense start sink_ptat VSS VSS sg13_hv_nmos w=8u l=8u ng=1 m=1
xnstart_kick ptat_gate start VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1

.ends hohga_bias_ref
