.subckt clock_tree ckin ckinb ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 ckd vbn vcc vdd_d gnd

* INPUT BUFFER
* The common resistor drops about 90 mV so that the branch buffers, whose bases sit on in_p and in_n,
* keep their base-collector junction near 0.12 V forward at slow_cold.
xr_in_common vcc in_top gnd rppd w=4u l=2.95u                 ; 90 mV common drop at 0.4 mA, slow_cold
xr_in_p in_top in_p gnd rppd w=2u l=3.3u                      ; 0.2 V swing, VBC 0.12 V with ckin at 1.55 V
xr_in_n in_top in_n gnd rppd w=2u l=3.3u                      ; matches xr_in_p
xq_in_a in_n ckin in_tail gnd npn13G2 Nx=1                    ; 0.4 mA, below the peak-fT current of Nx=1
xq_in_b in_p ckinb in_tail gnd npn13G2 Nx=1                   ; matches xq_in_a
xm_in_tail in_tail vbn gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=8   ; 8 x 50 uA
c_in_p in_p gnd 40f                                           ; estimated wire to the four branches
c_in_n in_n gnd 40f                                           ; estimated wire to the four branches

* BRANCHES
xbranch0 in_p in_n ck0 ckb0 vbn vcc vdd_d gnd clock_branch    ; slices 1 to 8
xbranch1 in_p in_n ck1 ckb1 vbn vcc vdd_d gnd clock_branch    ; slices 9 to 16
xbranch2 in_p in_n ck2 ckb2 vbn vcc vdd_d gnd clock_branch    ; slices 17 to 24
xbranch3 in_p in_n ck3 ckb3 vbn vcc vdd_d gnd clock_branch    ; slices 25 to 31

* BRANCH 3 BALANCE
* Branch 3 drives seven slices, so the gates of an eighth are placed here to keep its edges with the others.
xm_dummy_ck_master gnd ck3 gnd gnd sg13_lv_nmos w=4u l=0.13u      ; master steering gate of one slice
xm_dummy_ck_slave gnd ck3 gnd gnd sg13_lv_nmos w=2u l=0.13u       ; slave steering gate of one slice
xm_dummy_ckb_master gnd ckb3 gnd gnd sg13_lv_nmos w=4u l=0.13u    ; master steering gate of one slice
xm_dummy_ckb_slave gnd ckb3 gnd gnd sg13_lv_nmos w=2u l=0.13u     ; slave steering gate of one slice

* DIVIDER CLOCK
* The divider toggles on the falling edge of ck, so clk_half lands in the middle of the slices'
* output window rather than on its edge.
xm_divider1_n divider_mid ckb3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u      ; light load on ckb3
xm_divider1_p divider_mid ckb3 vdd_d vdd_d sg13_lv_pmos w=1.5u l=0.13u  ; 3:1 for equal edges
xm_divider2_n ckd divider_mid gnd gnd sg13_lv_nmos w=1u l=0.13u         ; one flip-flop clock pin and wire
xm_divider2_p ckd divider_mid vdd_d vdd_d sg13_lv_pmos w=3u l=0.13u     ; 3:1 for equal edges
.ends clock_tree

.subckt clock_branch inp inn ck ckb vbn vcc vdd_d gnd

* CML BUFFER
xr_p vcc out_p gnd rppd w=2u l=4.87u                          ; 0.18 V swing at slow_cold, VBC 0.12 V
xr_n vcc out_n gnd rppd w=2u l=4.87u                          ; matches xr_p
xq_a out_n inp tail gnd npn13G2 Nx=1                          ; 0.25 mA
xq_b out_p inn tail gnd npn13G2 Nx=1                          ; matches xq_a
xm_tail tail vbn gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=5   ; 5 x 50 uA

* LEVEL SHIFT
* The followers move the CML levels one VBE down, so the lv pair gates stay 0.17 V or more below vdd_d.
xq_follow_p vcc out_p level_p gnd npn13G2 Nx=1                ; collector on vcc, VCE near 1.0 V
xq_follow_n vcc out_n level_n gnd npn13G2 Nx=1                ; matches xq_follow_p
xm_follow_p level_p vbn gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=3   ; 150 uA discharges two pair gates in time
xm_follow_n level_n vbn gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=3   ; matches xm_follow_p

* CONVERTERS
xconvert_ck level_n level_p amp_ck vbn vdd_d gnd clock_converter
xconvert_ckb level_p level_n amp_ckb vbn vdd_d gnd clock_converter

* CK CHAIN
xm_ck1_n first_ck amp_ck gnd gnd sg13_lv_nmos w=1u l=0.13u           ; light load on the converter
xm_ck1_p first_ck amp_ck vdd_d vdd_d sg13_lv_pmos w=2u l=0.13u       ; 2:1
xm_ck2_n second_ck first_ck gnd gnd sg13_lv_nmos w=3u l=0.13u        ; fanout 3
xm_ck2_p second_ck first_ck vdd_d vdd_d sg13_lv_pmos w=5u l=0.13u    ; weak side sets the ck to ckb skew near zero
* The last stage rises faster than it falls, so ck and ckb cross above mid-rail and one steering
* device is on before the other turns off, which keeps the tails out of triode at the crossing.
xm_ck_n ck second_ck gnd gnd sg13_lv_nmos w=6u l=0.13u               ; eight slices and 80 fF of wire
xm_ck_p ck second_ck vdd_d vdd_d sg13_lv_pmos w=24u l=0.13u          ; 4:1 for a high crossing

* CKB CHAIN
xm_ckb1_n first_ckb amp_ckb gnd gnd sg13_lv_nmos w=1u l=0.13u        ; matches the ck chain
xm_ckb1_p first_ckb amp_ckb vdd_d vdd_d sg13_lv_pmos w=2u l=0.13u
xm_ckb2_n second_ckb first_ckb gnd gnd sg13_lv_nmos w=3u l=0.13u
xm_ckb2_p second_ckb first_ckb vdd_d vdd_d sg13_lv_pmos w=5u l=0.13u
xm_ckb_n ckb second_ckb gnd gnd sg13_lv_nmos w=6u l=0.13u
xm_ckb_p ckb second_ckb vdd_d vdd_d sg13_lv_pmos w=24u l=0.13u

* CROSS COUPLING
* Weak inverters tie each stage to its complement and pull the ck and ckb crossings together.
* They are kept at about a third of the stage they load, so the chain always overrides them.
xm_tie1_n first_ckb first_ck gnd gnd sg13_lv_nmos w=0.5u l=0.13u      ; half of xm_ck1_n
xm_tie1_p first_ckb first_ck vdd_d vdd_d sg13_lv_pmos w=1u l=0.13u
xm_tie1b_n first_ck first_ckb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_tie1b_p first_ck first_ckb vdd_d vdd_d sg13_lv_pmos w=1u l=0.13u
xm_tie2_n second_ckb second_ck gnd gnd sg13_lv_nmos w=1.5u l=0.13u     ; half of xm_ck2_n
xm_tie2_p second_ckb second_ck vdd_d vdd_d sg13_lv_pmos w=3u l=0.13u
xm_tie2b_n second_ck second_ckb gnd gnd sg13_lv_nmos w=1.5u l=0.13u
xm_tie2b_p second_ck second_ckb vdd_d vdd_d sg13_lv_pmos w=3u l=0.13u
.ends clock_branch

.subckt clock_converter inp inn out vbn vdd_d gnd
xm_in_p mirror inp common gnd sg13_lv_nmos w=10u l=0.13u     ; wide for a low VGS, tail VDS 0.11 V at slow_cold
xm_in_n out inn common gnd sg13_lv_nmos w=10u l=0.13u       ; matches xm_in_p
xm_mirror mirror mirror vdd_d vdd_d sg13_lv_pmos w=4u l=0.13u   ; 150 uA at a VSG near 0.6 V
xm_load out mirror vdd_d vdd_d sg13_lv_pmos w=4u l=0.13u        ; matches xm_mirror
xm_tail common vbn gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 m=3   ; 3 x 50 uA
.ends clock_converter
