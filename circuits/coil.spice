* Tank coil

.subckt coil tank_p tank_n tap gnd q=12

* assumed values for a 1 nH centre-tapped coil on the top metals
.param inductance=1n coupling=0.5 frequency=4.8g
.param oxide=20f substrate=800 substrate_cap=10f winding=5f

* set the series loss so the whole coil has Q = q at 4.8 GHz
.param omega={6.2831853*frequency}
.param reactance={omega*inductance}
.param shunt_real={substrate/(1+(omega*substrate*substrate_cap)**2)}
.param shunt_imag={1/(omega*oxide)+omega*substrate*substrate*substrate_cap/(1+(omega*substrate*substrate_cap)**2)}
.param shunt_conductance={shunt_real/(2*(shunt_real**2+shunt_imag**2))}
.param shunt_susceptance={shunt_imag/(2*(shunt_real**2+shunt_imag**2))+omega*winding}
.param series={reactance*(1-reactance*shunt_susceptance)/q-reactance*reactance*shunt_conductance}

* The kit has no inductor model, so the coil is an ideal coupled pair with its own loss elements
L1 tank_p half_p {inductance/(2*(1+coupling))}
L2 half_n tank_n {inductance/(2*(1+coupling))}
K1 L1 L2 {coupling}

* The +3.9e-3/K of the series loss is an assumed figure for aluminium-copper interconnect
R1 half_p tap {series/2} tc1=3.9e-3
R2 half_n tap {series/2} tc1=3.9e-3
C1 tank_p tank_n {winding}

* oxide and substrate under each end
XCoxidep tank_p substrate_p cparasitic c={oxide}
XCoxiden tank_n substrate_n cparasitic c={oxide}
Rsubstratep substrate_p gnd {substrate}
Rsubstraten substrate_n gnd {substrate}
Csubstratep substrate_p gnd {substrate_cap}
Csubstraten substrate_n gnd {substrate_cap}

.ends coil
