.param cc_section1=0.49p rz_section1=1.2k cc_section2=1.2p rz_section2=1k

.subckt cb_filter iip iin qip qin oip oin oqp oqn t2 t1 t0 ib1 ib2 ib3 ib4 vcm vdd vss
xnetwork iip iin qip qin oip oin oqp oqn t2 t1 t0 s1ivp s1ivn s1ip s1in s1qvp s1qvn s1qp s1qn s2ivp s2ivn s2qvp s2qvn vdd vss cb_network

* section 1
xota1i s1ivp s1ivn s1ip s1in vcm ib1 vdd vss ota cc={cc_section1} rz={rz_section1}
xota1q s1qvp s1qvn s1qp s1qn vcm ib2 vdd vss ota cc={cc_section1} rz={rz_section1}

* section 2
* Its loop gain, with the larger feedback factor of its resistors, crosses higher, so it
* needs more Miller capacitance and a larger nulling resistor for phase margin.
xota2i s2ivp s2ivn oip oin vcm ib3 vdd vss ota cc={cc_section2} rz={rz_section2}
xota2q s2qvp s2qvn oqp oqn vcm ib4 vdd vss ota cc={cc_section2} rz={rz_section2}
.ends cb_filter

.subckt cb_network iip iin qip qin oip oin oqp oqn t2 t1 t0 s1ivp s1ivn s1ip s1in s1qvp s1qvn s1qp s1qn s2ivp s2ivn s2qvp s2qvn vdd vss
* resistor values at code 011, damping and cross-coupling predistorted for the ota excess phase
.param rin1=1.5k rd1=8.232k rx1=1.067k
.param rin2=23k rd2=33.25k rx2=5.558k

* section 1, pole -a + j w1
* 80 pF: section 1 integrating cap
xc1ip s1ivn s1ip cap_cmim w=230.9u l=230.9u
xc1in s1ivp s1in cap_cmim w=230.9u l=230.9u
xc1qp s1qvn s1qp cap_cmim w=230.9u l=230.9u
xc1qn s1qvp s1qn cap_cmim w=230.9u l=230.9u
* input, gain rd1/rin1
xrin1ip iip s1ivn t2 t1 t0 vdd vss rtrim r={rin1}
xrin1in iin s1ivp t2 t1 t0 vdd vss rtrim r={rin1}
xrin1qp qip s1qvn t2 t1 t0 vdd vss rtrim r={rin1}
xrin1qn qin s1qvp t2 t1 t0 vdd vss rtrim r={rin1}
* damping, sets a
xrd1ip s1ip s1ivn t2 t1 t0 vdd vss rtrim r={rd1}
xrd1in s1in s1ivp t2 t1 t0 vdd vss rtrim r={rd1}
xrd1qp s1qp s1qvn t2 t1 t0 vdd vss rtrim r={rd1}
xrd1qn s1qn s1qvp t2 t1 t0 vdd vss rtrim r={rd1}
* cross-coupling, sets w1; q enters i as is, i enters q inverted
xrx1ip s1qp s1ivn t2 t1 t0 vdd vss rtrim r={rx1}
xrx1in s1qn s1ivp t2 t1 t0 vdd vss rtrim r={rx1}
xrx1qp s1in s1qvn t2 t1 t0 vdd vss rtrim r={rx1}
xrx1qn s1ip s1qvp t2 t1 t0 vdd vss rtrim r={rx1}

* section 2, pole -a + j w2
* 20 pF: section 2 integrating cap
xc2ip s2ivn oip cap_cmim w=115.4u l=115.4u
xc2in s2ivp oin cap_cmim w=115.4u l=115.4u
xc2qp s2qvn oqp cap_cmim w=115.4u l=115.4u
xc2qn s2qvp oqn cap_cmim w=115.4u l=115.4u
* input, gain rd2/rin2
xrin2ip s1ip s2ivn t2 t1 t0 vdd vss rtrim r={rin2}
xrin2in s1in s2ivp t2 t1 t0 vdd vss rtrim r={rin2}
xrin2qp s1qp s2qvn t2 t1 t0 vdd vss rtrim r={rin2}
xrin2qn s1qn s2qvp t2 t1 t0 vdd vss rtrim r={rin2}
* damping, sets a
xrd2ip oip s2ivn t2 t1 t0 vdd vss rtrim r={rd2}
xrd2in oin s2ivp t2 t1 t0 vdd vss rtrim r={rd2}
xrd2qp oqp s2qvn t2 t1 t0 vdd vss rtrim r={rd2}
xrd2qn oqn s2qvp t2 t1 t0 vdd vss rtrim r={rd2}
* cross-coupling, sets w2
xrx2ip oqp s2ivn t2 t1 t0 vdd vss rtrim r={rx2}
xrx2in oqn s2ivp t2 t1 t0 vdd vss rtrim r={rx2}
xrx2qp oin s2qvn t2 t1 t0 vdd vss rtrim r={rx2}
xrx2qn oip s2qvp t2 t1 t0 vdd vss rtrim r={rx2}

* wire load estimates
* 60 fF: section 1 outputs run to section 2 and across to the other channel
xw1ip s1ip vss cparasitic c=60f
xw1in s1in vss cparasitic c=60f
xw1qp s1qp vss cparasitic c=60f
xw1qn s1qn vss cparasitic c=60f
* 40 fF: filter outputs to the pins
xwoip oip vss cparasitic c=40f
xwoin oin vss cparasitic c=40f
xwoqp oqp vss cparasitic c=40f
xwoqn oqn vss cparasitic c=40f
* 20 fF: virtual grounds fan in from the resistor arrays
xg1ip s1ivp vss cparasitic c=20f
xg1in s1ivn vss cparasitic c=20f
xg1qp s1qvp vss cparasitic c=20f
xg1qn s1qvn vss cparasitic c=20f
xg2ip s2ivp vss cparasitic c=20f
xg2in s2ivn vss cparasitic c=20f
xg2qp s2qvp vss cparasitic c=20f
xg2qn s2qvn vss cparasitic c=20f
.ends cb_network
