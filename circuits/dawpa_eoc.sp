.subckt dawpa_eoc soc rst_n busy eoc fz1 fz2 fz3 fz4 fz5 fz6 fzq vrefl vrefh ib vdd vss

* comparator bias
xmref ib ib vss vss sg13_lv_nmos w=2u l=2u                           ; reference diode for the l=2u mirrors

* ramp
* The ramp starts a fifth of the span above vrefl, set by the resistor ratio, so that
* seven freezes and eoc fit between 0.45 and 0.75 V on one exponential. The comparator
* inputs see 11 kOhm, so their node gets its own reset switch.
* Return the ramp capacitor to vrefl rather than vss, so that the reset shorts it across itself and its charge
* circulates through the switch, not through the reference pin. The comparator inputs empty into the capacitor,
* and their charge reaches vrefl through the narrower reset switch over about a nanosecond. The trajectory and
* taps stay as they were.
xrtop1 vrefh top1 vss rppd w=2u l=99.5u                              ; five equal units set tau with the mim, 28 ns a stage
xrtop2 top1 top2 vss rppd w=2u l=99.5u                               ; unit
xrtop3 top2 top3 vss rppd w=2u l=99.5u                               ; unit
xrtop4 top3 ramp vss rppd w=2u l=99.5u                               ; unit
xrstart ramp charge vss rppd w=2u l=99.5u                            ; one unit of five lifts the start
xcramp charge vrefl cap_cmim w=40u l=40u                             ; 2.4 pF, large against kickback and injection
xcspeed ramp charge cap_cmim w=18u l=18u                             ; 0.5 pF, cuts comparator kickback and lag
xmreset charge resetg vrefl vss sg13_lv_nmos w=8u l=0.13u ng=4       ; returns the inputs' charge over 1 ns, keeps the start
xmclamp ramp resetg charge vss sg13_lv_nmos w=8u l=0.13u ng=4        ; empties 0.4 pF of comparator inputs in 2 ns

* threshold divider
xrdiv0 vrefl tap1 vss rppd w=2u l=128.05u                            ; sets the fz1 trip
xrdiv1 tap1 tap2 vss rppd w=2u l=48.51u                              ; sets the fz2 trip
xrdiv2 tap2 tap3 vss rppd w=2u l=40.17u                              ; sets the fz3 trip
xrdiv3 tap3 tap4 vss rppd w=2u l=34.2u                               ; sets the fz4 trip
xrdiv4 tap4 tap5 vss rppd w=2u l=29.26u                              ; sets the fz5 trip
xrdiv5 tap5 tap6 vss rppd w=2u l=25.07u                              ; sets the fz6 trip
xrdiv6 tap6 tap7 vss rppd w=2u l=20.7u                               ; sets the fzq trip
xrdiv7 tap7 tap8 vss rppd w=2u l=16.13u                              ; sets the eoc trip
xrdiv8 tap8 vrefh vss rppd w=2u l=119.78u                            ; 60 kOhm string, 10 uA

* comparators
* keep the first pair and ratio here, since a wider pair loads the ramp node and moves every freeze 15 ns later
xcmp1 ramp tap1 cmp1 ib vdd vss dawpa_comparator pair_width=12u pair_fingers=3 cross_width=4.2u cross_fingers=14
xcmp2 ramp tap2 cmp2 ib vdd vss dawpa_comparator pair_width=12u pair_fingers=3 cross_width=4.2u cross_fingers=14
xcmp3 ramp tap3 cmp3 ib vdd vss dawpa_comparator pair_width=12u pair_fingers=3 cross_width=4.2u cross_fingers=14
xcmp4 ramp tap4 cmp4 ib vdd vss dawpa_comparator pair_width=12u pair_fingers=3 cross_width=4.2u cross_fingers=14
xcmp5 ramp tap5 cmp5 ib vdd vss dawpa_comparator pair_width=12u pair_fingers=3 cross_width=4.2u cross_fingers=14
xcmp6 ramp tap6 cmp6 ib vdd vss dawpa_comparator pair_width=12u pair_fingers=3 cross_width=4.2u cross_fingers=14
xcmpq ramp tap7 cmpq ib vdd vss dawpa_comparator pair_width=12u pair_fingers=3 cross_width=4.2u cross_fingers=14
xcmpe ramp tap8 cmpe ib vdd vss dawpa_comparator pair_width=12u pair_fingers=3 cross_width=4.2u cross_fingers=14

* freeze drivers
xmfb1n fzb1 cmp1 vss vss sg13_lv_nmos w=0.5u l=0.13u                 ; small load on the comparator
xmfb1p fzb1 cmp1 vdd vdd sg13_lv_pmos w=1u l=0.13u                   ; small load on the comparator
xmfz1n fz1 fzb1 vss vss sg13_lv_nmos w=1u l=0.13u                    ; 40 fF of latch enables
xmfz1p fz1 fzb1 vdd vdd sg13_lv_pmos w=2u l=0.13u                    ; 40 fF of latch enables
xmfb2n fzb2 cmp2 vss vss sg13_lv_nmos w=0.5u l=0.13u                 ; small load on the comparator
xmfb2p fzb2 cmp2 vdd vdd sg13_lv_pmos w=1u l=0.13u                   ; small load on the comparator
xmfz2n fz2 fzb2 vss vss sg13_lv_nmos w=1u l=0.13u                    ; 40 fF of latch enables
xmfz2p fz2 fzb2 vdd vdd sg13_lv_pmos w=2u l=0.13u                    ; 40 fF of latch enables
xmfb3n fzb3 cmp3 vss vss sg13_lv_nmos w=0.5u l=0.13u                 ; small load on the comparator
xmfb3p fzb3 cmp3 vdd vdd sg13_lv_pmos w=1u l=0.13u                   ; small load on the comparator
xmfz3n fz3 fzb3 vss vss sg13_lv_nmos w=1u l=0.13u                    ; 40 fF of latch enables
xmfz3p fz3 fzb3 vdd vdd sg13_lv_pmos w=2u l=0.13u                    ; 40 fF of latch enables
xmfb4n fzb4 cmp4 vss vss sg13_lv_nmos w=0.5u l=0.13u                 ; small load on the comparator
xmfb4p fzb4 cmp4 vdd vdd sg13_lv_pmos w=1u l=0.13u                   ; small load on the comparator
xmfz4n fz4 fzb4 vss vss sg13_lv_nmos w=1u l=0.13u                    ; 40 fF of latch enables
xmfz4p fz4 fzb4 vdd vdd sg13_lv_pmos w=2u l=0.13u                    ; 40 fF of latch enables
xmfb5n fzb5 cmp5 vss vss sg13_lv_nmos w=0.5u l=0.13u                 ; small load on the comparator
xmfb5p fzb5 cmp5 vdd vdd sg13_lv_pmos w=1u l=0.13u                   ; small load on the comparator
xmfz5n fz5 fzb5 vss vss sg13_lv_nmos w=1u l=0.13u                    ; 40 fF of latch enables
xmfz5p fz5 fzb5 vdd vdd sg13_lv_pmos w=2u l=0.13u                    ; 40 fF of latch enables
xmfb6n fzb6 cmp6 vss vss sg13_lv_nmos w=0.5u l=0.13u                 ; small load on the comparator
xmfb6p fzb6 cmp6 vdd vdd sg13_lv_pmos w=1u l=0.13u                   ; small load on the comparator
xmfz6n fz6 fzb6 vss vss sg13_lv_nmos w=1u l=0.13u                    ; 40 fF of latch enables
xmfz6p fz6 fzb6 vdd vdd sg13_lv_pmos w=2u l=0.13u                    ; 40 fF of latch enables
xmfbqn fzbq cmpq vss vss sg13_lv_nmos w=0.5u l=0.13u                 ; small load on the comparator
xmfbqp fzbq cmpq vdd vdd sg13_lv_pmos w=1u l=0.13u                   ; small load on the comparator
xmfzqn fzq fzbq vss vss sg13_lv_nmos w=1u l=0.13u                    ; 40 fF of latch enables
xmfzqp fzq fzbq vdd vdd sg13_lv_pmos w=2u l=0.13u                    ; 40 fF of latch enables
cw1 cmp1 vss 5f
cw2 cmp2 vss 5f
cw3 cmp3 vss 5f
cw4 cmp4 vss 5f
cw5 cmp5 vss 5f
cw6 cmp6 vss 5f
cwq cmpq vss 5f
cwe cmpe vss 5f
cwb1 fzb1 vss 5f
cwb2 fzb2 vss 5f
cwb3 fzb3 vss 5f
cwb4 fzb4 vss 5f
cwb5 fzb5 vss 5f
cwb6 fzb6 vss 5f
cwbq fzbq vss 5f

* soc clock buffer
xmsbn socb soc vss vss sg13_lv_nmos w=0.5u l=0.13u                   ; minimum, drives four tg gates
xmsbp socb soc vdd vdd sg13_lv_pmos w=1u l=0.13u                     ; minimum, drives four tg gates
xmckn clk socb vss vss sg13_lv_nmos w=0.5u l=0.13u                   ; minimum, drives four tg gates
xmckp clk socb vdd vdd sg13_lv_pmos w=1u l=0.13u                     ; minimum, drives four tg gates
cwsb socb vss 5f
cwck clk vss 5f

* reset inverter
* rst_n clears both latches of the run flop, so a flop that wakes up set gives no EOC without an accepted SOC
xmrsn reset rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u                ; minimum
xmrsp reset rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u                  ; minimum
cwrs reset vss 5f

* run flop, master open while soc is low
* eoc and rst_n clear both latches, and eoc also writes the stored nodes directly, so the flop is cleared
* before the eoc latch may clear, whatever soc does meanwhile.
* Hold both stored nodes through weak keeper tgs on large nodes, so that no time step can carry them over.
xmt1n d socb master vss sg13_lv_nmos w=0.5u l=0.13u                  ; minimum tg
xmt1p d clk master vdd sg13_lv_pmos w=0.5u l=0.13u                   ; minimum tg
xmm2n1 masterb master mstack vss sg13_lv_nmos w=1.5u l=0.13u         ; nand3, takes the slave's charge at the soc edge
xmm2n2 mstack eocn mreset vss sg13_lv_nmos w=1.5u l=0.13u            ; nand3, takes the slave's charge at the soc edge
xmm2n3 mreset rst_n vss vss sg13_lv_nmos w=1.5u l=0.13u              ; nand3, takes the slave's charge at the soc edge
xmm2p1 masterb master vdd vdd sg13_lv_pmos w=0.5u l=0.13u            ; minimum nand
xmm2p2 masterb eocn vdd vdd sg13_lv_pmos w=0.5u l=0.13u              ; minimum nand
xmm2p3 masterb rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u             ; minimum nand
xmmfn masterf masterb vss vss sg13_lv_nmos w=0.5u l=0.13u            ; minimum, drives the weak keeper tg
xmmfp masterf masterb vdd vdd sg13_lv_pmos w=1u l=0.13u              ; minimum, drives the weak keeper tg
xmt2n masterf clk master vss sg13_lv_nmos w=0.15u l=8u               ; weak keeper tg, 6 uA at ff_cold
xmt2p masterf socb master vdd sg13_lv_pmos w=0.15u l=8u              ; weak keeper tg, 6 uA at ff_cold
xmmc master eoc vss vss sg13_lv_nmos w=0.5u l=0.13u                  ; clears master directly, d is low meanwhile
xcm master vss cap_cmim w=5u l=5u                                    ; 40 fF, the keeper needs 10 ns to swing it
cwm master vss 5f
cwmb masterb vss 5f
cwmf masterf vss 5f

* run flop, slave open while soc is high
xmt3n masterb clk slave vss sg13_lv_nmos w=1u l=0.13u                ; twice minimum, writes the slave's 30 fF
xmt3p masterb socb slave vdd sg13_lv_pmos w=1u l=0.13u               ; twice minimum, writes the slave's 30 fF
xms2n1 run slave vss vss sg13_lv_nmos w=0.5u l=0.13u                 ; minimum nor
xms2n2 run eoc vss vss sg13_lv_nmos w=0.5u l=0.13u                   ; minimum nor
xms2n3 run reset vss vss sg13_lv_nmos w=0.5u l=0.13u                 ; minimum nor
xms2p1 run slave sstack vdd sg13_lv_pmos w=1.5u l=0.13u              ; nor3 with eoc and reset, three in series
xms2p2 sstack eoc sreset vdd sg13_lv_pmos w=1.5u l=0.13u             ; nor3 with eoc and reset, three in series
xms2p3 sreset reset vdd vdd sg13_lv_pmos w=1.5u l=0.13u              ; nor3 with eoc and reset, three in series
xmsfn slavef run vss vss sg13_lv_nmos w=0.5u l=0.13u                 ; minimum, drives the weak keeper tg
xmsfp slavef run vdd vdd sg13_lv_pmos w=1u l=0.13u                   ; minimum, drives the weak keeper tg
xmt4n slavef socb slave vss sg13_lv_nmos w=0.15u l=8u                ; weak keeper tg, 6 uA at ff_cold
xmt4p slavef clk slave vdd sg13_lv_pmos w=0.15u l=8u                 ; weak keeper tg, 6 uA at ff_cold
xmsc slave eocn vdd vdd sg13_lv_pmos w=1u l=0.13u                    ; clears slave directly, masterb is high meanwhile
xcs slave vss cap_cmim w=4u l=4u                                     ; 24 fF, the keeper needs 7 ns to swing it
cws slave vss 5f
cwr run vss 5f
cwsf slavef vss 5f

* flop reads cleared
xmmrn mastern master vss vss sg13_lv_nmos w=0.5u l=0.13u             ; minimum, reads the stored node
xmmrp mastern master vdd vdd sg13_lv_pmos w=1u l=0.13u               ; minimum, reads the stored node
cwmr mastern vss 5f

* eoc latch
* The eoc comparator sets it, and it clears once the delay has run, master reads low and slave reads high.
* Setting wins over clearing and rst_n over both, so eoc holds until the reset has brought the comparator down.
* Hold the state through a weak keeper on a large node, so that no time step can carry it over by itself.
xmes1 eocn cmpe estack vss sg13_lv_nmos w=2u l=0.13u                 ; set, two in series
xmes2 estack rst_n vss vss sg13_lv_nmos w=2u l=0.13u                 ; set, two in series
xmec1 eocn cmpe eclear vdd sg13_lv_pmos w=2u l=0.13u                 ; clear once the comparator is low, two in series
xmec2 eclear clearb vdd vdd sg13_lv_pmos w=2u l=0.13u                ; clear once the comparator is low, two in series
xmer eocn rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u                    ; rst_n clears
xmekn eocn eoc vss vss sg13_lv_nmos w=0.15u l=8u                     ; weak keeper, 5 uA at ff_cold
xmekp eocn eoc vdd vdd sg13_lv_pmos w=0.15u l=8u                     ; weak keeper, 1 uA at ff_cold
xmeocn eoc eocn vss vss sg13_lv_nmos w=1u l=0.13u                    ; bridge, flop clears, delay and busy gates
xmeocp eoc eocn vdd vdd sg13_lv_pmos w=2u l=0.13u                    ; bridge, flop clears, delay and busy gates
xcen eocn vss cap_cmim w=5u l=5u                                     ; 40 fF, the keeper needs 10 ns to swing it
cwen eocn vss 5f

* eoc width
* eoc charges an rppd and mim delay from vdd, and an inverter reads it, so the delay is RC times a fraction
* set by the inverter's trip, at least 10 ns at ff_cold. eocn empties the delay at once when eoc falls.
xrdelay eoc delay vss rppd w=1u l=100u                               ; 27 kOhm
xcdelay delay vss cap_cmim w=25u l=25u                               ; 0.94 pF, 25 ns with the rppd
xmdr delay eocn vss vss sg13_lv_nmos w=1u l=0.13u                    ; empties 0.94 pF in 1 ns
xmddn delayb delay vss vss sg13_lv_nmos w=0.5u l=0.13u               ; minimum
xmddp delayb delay vdd vdd sg13_lv_pmos w=1u l=0.13u                 ; minimum
xmdon done delayb vss vss sg13_lv_nmos w=0.5u l=0.13u                ; minimum
xmdop done delayb vdd vdd sg13_lv_pmos w=1u l=0.13u                  ; minimum
xmcn1 clearb done cstack1 vss sg13_lv_nmos w=1u l=0.13u              ; nand3, three in series
xmcn2 cstack1 mastern cstack2 vss sg13_lv_nmos w=1u l=0.13u          ; nand3, three in series
xmcn3 cstack2 slave vss vss sg13_lv_nmos w=1u l=0.13u                ; nand3, three in series
xmcp1 clearb done vdd vdd sg13_lv_pmos w=0.5u l=0.13u                ; minimum nand3
xmcp2 clearb mastern vdd vdd sg13_lv_pmos w=0.5u l=0.13u             ; minimum nand3
xmcp3 clearb slave vdd vdd sg13_lv_pmos w=0.5u l=0.13u               ; minimum nand3
cwdb delayb vss 5f
cwdo done vss 5f
cwcb clearb vss 5f

* reset switch driver, on while idle, off while running and while eoc waits for the delay
* The ramp resets only once the delay has run, so the eoc comparator stays high for at least 10 ns after
* it sets the latch, and no race between the latch and the reset decides the outcome.
xmrbn runb run vss vss sg13_lv_nmos w=0.5u l=0.13u                   ; minimum
xmrbp runb run vdd vdd sg13_lv_pmos w=1u l=0.13u                     ; minimum
xmrqn1 resetq run vss vss sg13_lv_nmos w=1u l=0.13u                  ; aoi, run
xmrqn2 resetq eoc rqstack vss sg13_lv_nmos w=1u l=0.13u              ; aoi, eoc and delayb in series
xmrqn3 rqstack delayb vss vss sg13_lv_nmos w=1u l=0.13u              ; aoi, eoc and delayb in series
xmrqp1 resetq run rqpull vdd sg13_lv_pmos w=2u l=0.13u               ; aoi, two in series
xmrqp2 rqpull eoc vdd vdd sg13_lv_pmos w=2u l=0.13u                  ; aoi, two in series
xmrqp3 rqpull delayb vdd vdd sg13_lv_pmos w=2u l=0.13u               ; aoi, two in series
xmrdn rund resetq vss vss sg13_lv_nmos w=1u l=0.13u                  ; taper x3
xmrdp rund resetq vdd vdd sg13_lv_pmos w=2u l=0.13u                  ; taper x3
xmrgn resetg rund vss vss sg13_lv_nmos w=3u l=0.13u                  ; taper x3 into 30 fF of switch gates
xmrgp resetg rund vdd vdd sg13_lv_pmos w=6u l=0.13u                  ; taper x3 into 30 fF of switch gates
cwrb runb vss 5f
cwrq resetq vss 5f
cwrd rund vss 5f
cwrg resetg vss 5f

* any freeze or eoc high
xmk1n1 low1 eoc vss vss sg13_lv_nmos w=0.5u l=0.13u                  ; minimum nor3
xmk1n2 low1 fz1 vss vss sg13_lv_nmos w=0.5u l=0.13u                  ; minimum nor3
xmk1n3 low1 fz2 vss vss sg13_lv_nmos w=0.5u l=0.13u                  ; minimum nor3
xmk1p1 low1 eoc k1a vdd sg13_lv_pmos w=1.5u l=0.13u                  ; three in series
xmk1p2 k1a fz1 k1b vdd sg13_lv_pmos w=1.5u l=0.13u                   ; three in series
xmk1p3 k1b fz2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u                   ; three in series
xmk2n1 low2 fz3 vss vss sg13_lv_nmos w=0.5u l=0.13u                  ; minimum nor3
xmk2n2 low2 fz4 vss vss sg13_lv_nmos w=0.5u l=0.13u                  ; minimum nor3
xmk2n3 low2 fz5 vss vss sg13_lv_nmos w=0.5u l=0.13u                  ; minimum nor3
xmk2p1 low2 fz3 k2a vdd sg13_lv_pmos w=1.5u l=0.13u                  ; three in series
xmk2p2 k2a fz4 k2b vdd sg13_lv_pmos w=1.5u l=0.13u                   ; three in series
xmk2p3 k2b fz5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u                   ; three in series
xmk3n1 low3 fz6 vss vss sg13_lv_nmos w=0.5u l=0.13u                  ; minimum nor2
xmk3n2 low3 fzq vss vss sg13_lv_nmos w=0.5u l=0.13u                  ; minimum nor2
xmk3p1 low3 fz6 k3a vdd sg13_lv_pmos w=1u l=0.13u                    ; two in series
xmk3p2 k3a fzq vdd vdd sg13_lv_pmos w=1u l=0.13u                     ; two in series
xmann1 any low1 an1 vss sg13_lv_nmos w=1u l=0.13u                    ; three in series
xmann2 an1 low2 an2 vss sg13_lv_nmos w=1u l=0.13u                    ; three in series
xmann3 an2 low3 vss vss sg13_lv_nmos w=1u l=0.13u                    ; three in series
xmanp1 any low1 vdd vdd sg13_lv_pmos w=1u l=0.13u                    ; minimum nand3
xmanp2 any low2 vdd vdd sg13_lv_pmos w=1u l=0.13u                    ; minimum nand3
xmanp3 any low3 vdd vdd sg13_lv_pmos w=1u l=0.13u                    ; minimum nand3
cwl1 low1 vss 5f
cwl2 low2 vss 5f
cwl3 low3 vss 5f
cwa any vss 5f

* flop input, high while running and low while the freezes drain
xmdn1 d runb dstack vss sg13_lv_nmos w=0.5u l=0.13u                  ; nand2, two in series
xmdn2 dstack any vss vss sg13_lv_nmos w=0.5u l=0.13u                 ; nand2, two in series
xmdp1 d runb vdd vdd sg13_lv_pmos w=0.5u l=0.13u                     ; minimum nand2
xmdp2 d any vdd vdd sg13_lv_pmos w=0.5u l=0.13u                      ; minimum nand2
cwd d vss 5f

* busy
xmbbn1 busyb run vss vss sg13_lv_nmos w=0.5u l=0.13u                 ; minimum nor2
xmbbn2 busyb any vss vss sg13_lv_nmos w=0.5u l=0.13u                 ; minimum nor2
xmbbp1 busyb run bstack vdd sg13_lv_pmos w=1u l=0.13u                ; two in series
xmbbp2 bstack any vdd vdd sg13_lv_pmos w=1u l=0.13u                  ; two in series
xmbn busy busyb vss vss sg13_lv_nmos w=1u l=0.13u                    ; drives the 20 fF bridge
xmbp busy busyb vdd vdd sg13_lv_pmos w=2u l=0.13u                    ; drives the 20 fF bridge
cwbb busyb vss 5f

.ends
