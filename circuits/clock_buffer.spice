* CML clock buffer

.subckt clock_buffer in_p in_n out_p out_n ibias vcc gnd

* take the bias reference
* The mirrors are HV NMOS because a 50:1 npn mirror loses a third of the reference to base current at the slow corner.
XMref ibias ibias gnd gnd sg13_hv_nmos w=18u l=0.45u ng=2       ; 200 uA from the bandgap at about 0.9 V

* set the follower and output base levels
XRfa vcc fbias gnd rppd w=0.5u l=4.5u                        ; 2.5 k
XRfb fbias gnd gnd rppd w=0.5u l=43u                         ; 22.5 k, holds fbias 10 % below vcc
XRoa vcc obias gnd rppd w=1u l=3.96u                         ; 1.1 k
XRob obias gnd gnd rppd w=1u l=14.7u                         ; 3.9 k, stiff against base current at 125 C

* couple in the tank
XCinp in_p fbp cap_cmim w=3.1u l=3.1u                        ; 15 fF
XCinn in_n fbn cap_cmim w=3.1u l=3.1u
XCshp fbp gnd cap_cmim w=2.8u l=2.8u                         ; 12 fF, halves the tank swing at the follower
XCshn fbn gnd cap_cmim w=2.8u l=2.8u
XRbp fbias fbp gnd rppd w=0.5u l=19u                         ; 10 k
XRbn fbias fbn gnd rppd w=0.5u l=19u
XCwbp fbp gnd cparasitic c=2f
XCwbn fbn gnd cparasitic c=2f

* drive the output bases
XRfcp vcc fcp gnd rppd w=4u l=0.68u                          ; 62 ohm, takes 0.1 V off the follower Vce
XRfcn vcc fcn gnd rppd w=4u l=0.68u
XQfp fcp fbp fep gnd npn13G2 Nx=2                            ; 1 mA into about 60 fF of output base
XQfn fcn fbn fen gnd npn13G2 Nx=2
XRdp fep sink_p gnd rppd w=4u l=3.58u                        ; 250 ohm keeps the sink drain under 1.6 V
XRdn fen sink_n gnd rppd w=4u l=3.58u
XMsp sink_p ibias gnd gnd sg13_hv_nmos w=90u l=0.45u ng=10   ; 1 mA, five times the reference
XMsn sink_n ibias gnd gnd sg13_hv_nmos w=90u l=0.45u ng=10

* couple the followers to the output pair
* The output bases sit 22 % below vcc, which holds the pair's Vce under 1.6 V and its forward Vbc under 0.4 V at every corner.
XC2p fep obp cap_cmim w=26u l=26u                            ; 1 pF against about 60 fF of output base
XC2n fen obn cap_cmim w=26u l=26u
XRop obias obp gnd rppd w=0.5u l=3.58u                       ; 2 k
XRon obias obn gnd rppd w=0.5u l=3.58u
XCwop obp gnd cparasitic c=5f
XCwon obn gnd cparasitic c=5f

* switch the load current
XRlp vcc out_p gnd rppd w=8u l=1.27u                         ; 50 ohm, 0.5 V swing, 30 ps edges at the ADC load
XRln vcc out_n gnd rppd w=8u l=1.27u
XQop out_n obp tail gnd npn13G2 Nx=4                         ; 2.5 mA per emitter when on, peak fT
XQon out_p obn tail gnd npn13G2 Nx=4
XMtail tail ibias gnd gnd sg13_hv_nmos w=900u l=0.45u ng=90  ; 10 mA, fifty times the reference
XCwtp out_p gnd cparasitic c=5f
XCwtn out_n gnd cparasitic c=5f

.ends clock_buffer
