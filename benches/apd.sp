* Geiger-mode APD bench model
*
* ANODE goes to the quenching circuit. PHOTON is a voltage pulse (0 to 1 V, at least
* 20 ps wide) whose crossing of 0.5 V starts the avalanche. The cathode supply and its
* bias network sit inside. Probe v(Xname.avalanche) for the latch state (0 or 1 V) and
* v(Xname.cathode) for the cathode. Bench use only: it contains behavioural sources.
.subckt apd ANODE PHOTON vcathode=21.5 vbreakdown=20 rseries=1k cjunction=150f tclamp=10p

* Cathode bias network
Vcathode bias 0 {vcathode}
Rbias bias cathode 10
Cbias cathode 0 20p

* Junction capacitance
Cjunction cathode ANODE {cjunction}

* Avalanche latch
* Set while PHOTON is above 0.5 V. Cleared once the avalanche current drops below 100 uA,
* and for the first tclamp (10 ps) so that every run starts quenched without relying on
* the operating point. Otherwise the node is driven to the nearer of 0 and 1 V. The 1 mS drive
* into 2 fF settles in about 2 ps. A node left floating between events drifted from 0 to
* 0.7 V at ff_hot in one long time step while RST pulled the anode down, and restarted the
* avalanche.
Blatch 0 avalanche I = 1m*((v(PHOTON) > 0.5 ? 1
+ : ((v(cathode, ANODE) < {vbreakdown + 100u*rseries} || time < {tclamp}) ? 0
+ : (v(avalanche) > 0.5 ? 1 : 0))) - v(avalanche))
Clatch avalanche 0 2f
Rphoton PHOTON 0 1meg

* Start clamp
* Holds the anode low for the first tclamp (10 ps). The quenching circuit is bistable while
* RST is low, and its operating point otherwise may settle half quenched. A start-up bench
* sets tclamp=0 to leave the anode to the circuit from the first instant.
Bstart ANODE 0 I = time < {tclamp} ? v(ANODE)/10 : 0

* Avalanche current through the series resistance
Bavalanche cathode ANODE I = v(avalanche) * max(v(cathode, ANODE) - {vbreakdown}, 0) / {rseries}

.ends apd
