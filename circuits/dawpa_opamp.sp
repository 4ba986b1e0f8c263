.subckt dawpa_opamp inp inn out vbn vdd vss scale=1

* pmos source bias
xm_vbp_diode vbp vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ 0.5 uA/um for 0.2 V saturation at the fold
xm_vbp_ref vbp vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 $ copy of the reference, 10 uA

* low-saturation nmos bias
xm_low_source vbn_low vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ 5 uA
xm_low_diode vbn_low vbn_low vss vss sg13_lv_nmos w=8u l=2u ng=2 $ wide, low saturation for tail and sink

* output load bias at 40 uA, so vbp_out recovers from the output's kick in about 4 ns
* where 10 uA took 15 ns and left a slow doublet in the op-amp gain
xm_out_diode vbp_out vbp_out vdd vdd sg13_lv_pmos w=160u l=1u ng=32 $ 0.25 uA/um, load saturates in 180 mV
xm_out_ref vbp_out vbn vss vss sg13_lv_nmos w=8u l=2u ng=4 $ four copies of the reference, 40 uA

* pmos cascode bias
xm_pc_source pc_source pc_top vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ replica of the fold source
xm_pc_cascode pc_top vbpc pc_source vdd sg13_lv_pmos w=5u l=0.5u ng=1 $ replica of the fold cascode
xr_pc pc_top vbpc vss rppd w=1u l=200u $ 52 kOhm, sets the fold source at about 0.25 V
xm_pc_sink vbpc vbn_low vss vss sg13_lv_nmos w=8u l=2u ng=2 $ 5 uA, low saturation under a 0.3 V node

* nmos cascode bias
xm_nc_source nc_source vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ 5 uA
xm_nc_feed vbnc vbpc nc_source vdd sg13_lv_pmos w=5u l=0.5u ng=1 $ cascode keeps the 5 uA accurate
xr_nc vbnc nc_gate vss rppd w=1u l=77u $ 20 kOhm, lifts the mirror drain to about 0.25 V
xm_nc_cascode nc_gate vbnc nc_mid vss sg13_lv_nmos w=10u l=2u ng=2 $ replica of the load cascode
xm_nc_mirror nc_mid nc_gate vss vss sg13_lv_nmos w=1.5u l=2u ng=1 $ replica of the load mirror

* input pair and tail
xm_tail tail vbn_low vss vss sg13_lv_nmos w={64u*scale} l=2u ng=16 $ 40 uA, 0.16 V saturation under the pair
xm_in_l fold_l inn tail vss sg13_lv_nmos w={32u*scale} l=2u ng=8 $ weak inversion for gm, area for 1 mV offset
xm_in_r fold_r inp tail vss sg13_lv_nmos w={32u*scale} l=2u ng=8 $ weak inversion for gm, area for 1 mV offset

* folded cascode
xm_source_l fold_l vbp vdd vdd sg13_lv_pmos w={60u*scale} l=1u ng=12 $ 30 uA, 20 of them to the pair
xm_source_r fold_r vbp vdd vdd sg13_lv_pmos w={60u*scale} l=1u ng=12 $ 30 uA, 20 of them to the pair
xm_pcas_l mirror vbpc fold_l vdd sg13_lv_pmos w={10u*scale} l=0.5u ng=2 $ short, keeps the fold pole high
xm_pcas_r out1 vbpc fold_r vdd sg13_lv_pmos w={10u*scale} l=0.5u ng=2 $ short, keeps the fold pole high
xm_ncas_l mirror vbnc sink_l vss sg13_lv_nmos w={20u*scale} l=2u ng=4 $ wide for 0.15 V saturation
xm_ncas_r out1 vbnc sink_r vss sg13_lv_nmos w={20u*scale} l=2u ng=4 $ wide for 0.15 V saturation
xm_mirror_l sink_l mirror vss vss sg13_lv_nmos w={3u*scale} l=2u ng=1 $ strong inversion, gate near the output gate
xm_mirror_r sink_r mirror vss vss sg13_lv_nmos w={3u*scale} l=2u ng=1 $ strong inversion, gate near the output gate

* output stage
xm_out_n out out1 vss vss sg13_lv_nmos w={16u*scale} l=1u ng=4 $ 100 uA, strong inversion lifts out1 for the cascodes
xm_out_p out vbp_out vdd vdd sg13_lv_pmos w={400u*scale} l=1u ng=40 $ low density for 180 mV at 0.9 V out
xr_zero out1 comp vss rppd w=1u l=19u $ 5 kOhm, left-half-plane zero, more costs gain margin
xc_miller comp out cap_cmim w={16u*(3+2*scale)/5} l=16u $ 0.39 pF at scale 1, grows as 0.6 + 0.4 scale so stage 1 runs faster
.ends dawpa_opamp
