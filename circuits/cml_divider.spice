* CML divide-by-2

.subckt cml_divider in_p in_n out_p out_n ibias vcc gnd

* take the bias reference
XQref ibias ibias ref_e gnd npn13G2 Nx=1           ; 200 uA from the bandgap, 0.2 mA per emitter
XRref ref_e gnd gnd rppd w=1u l=9.35u              ; 2.5 k, 0.5 V lifts the clock pair tails

* set the follower base level
XRfa vcc fbias gnd rppd w=0.5u l=4.5u              ; 2.5 k
XRfb fbias gnd gnd rppd w=0.5u l=43u               ; 22.5 k, holds fbias 10 % below vcc

* couple in the tank
XCinp in_p fbp cap_cmim w=3.1u l=3.1u              ; 15 fF
XCinn in_n fbn cap_cmim w=3.1u l=3.1u
XCshp fbp gnd cap_cmim w=2.8u l=2.8u               ; 12 fF, halves the tank swing at the follower
XCshn fbn gnd cap_cmim w=2.8u l=2.8u
XRbp fbias fbp gnd rppd w=0.5u l=19u               ; 10 k, far above the 0.6 k of the caps at 4.8 GHz
XRbn fbias fbn gnd rppd w=0.5u l=19u
XCwbp fbp gnd cparasitic c=2f
XCwbn fbn gnd cparasitic c=2f

* buffer the clock
* The collector resistors take 0.1 V off the follower Vce, which peaks near its 1.6 V limit when the tank swings 1 V.
XRfcp vcc fcp gnd rppd w=2u l=1.04u                ; 170 ohm
XRfcn vcc fcn gnd rppd w=2u l=1.04u
XQfp fcp fbp fep gnd npn13G2 Nx=1                  ; 0.6 mA, fT about 260 GHz
XQfn fcn fbn fen gnd npn13G2 Nx=1
XQsp fep ibias sink_pe gnd npn13G2 Nx=3            ; 0.6 mA, three times the reference
XQsn fen ibias sink_ne gnd npn13G2 Nx=3
XRsp sink_pe gnd gnd rppd w=3u l=9.35u             ; reference resistor over three
XRsn sink_ne gnd gnd rppd w=3u l=9.35u

* couple the followers to the clock pairs
XC2p fep clkp cap_cmim w=8.1u l=8.1u               ; 100 fF against about 15 fF of clock base
XC2n fen clkn cap_cmim w=8.1u l=8.1u
XRcp ibias clkp gnd rppd w=0.5u l=19u              ; 10 k, clock bases rest at the reference level
XRcn ibias clkn gnd rppd w=0.5u l=19u

* track the slave while clkp is high
XRml1 vcc mp gnd rppd w=2u l=1.65u                 ; 250 ohm, 0.35 V swing keeps Vbc of the pairs low
XRml2 vcc mn gnd rppd w=2u l=1.65u
XQm1 mn out_n mt gnd npn13G2 Nx=1                  ; single emitter, fT above 250 GHz at 0.55 mA
XQm2 mp out_p mt gnd npn13G2 Nx=1
XQm3 mn mp mh gnd npn13G2 Nx=1
XQm4 mp mn mh gnd npn13G2 Nx=1
XQm5 mt clkp mtail gnd npn13G2 Nx=1
XQm6 mh clkn mtail gnd npn13G2 Nx=1
* A resistor tail leaves room for three levels at vcc 2.375 V and -40 C, where a transistor tail saturates.
XRmt mtail gnd gnd rppd w=3u l=4.7u                ; 430 ohm, 1.1 mA with the bases at the reference level

* track the master while clkn is high
XRsl1 vcc out_p gnd rppd w=2u l=1.65u
XRsl2 vcc out_n gnd rppd w=2u l=1.65u
XQs1 out_n mp st gnd npn13G2 Nx=1
XQs2 out_p mn st gnd npn13G2 Nx=1
XQs3 out_n out_p sh gnd npn13G2 Nx=1
XQs4 out_p out_n sh gnd npn13G2 Nx=1
XQs5 st clkn stail gnd npn13G2 Nx=1
XQs6 sh clkp stail gnd npn13G2 Nx=1
XRst stail gnd gnd rppd w=3u l=4.7u

* load the latch wiring
XCwmp mp gnd cparasitic c=2f
XCwmn mn gnd cparasitic c=2f
XCwsp out_p gnd cparasitic c=3f
XCwsn out_n gnd cparasitic c=3f

.ends cml_divider
