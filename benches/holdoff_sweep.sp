Hold-off against VHOLD, one photon a pixel

.include apd.sp
.include ../circuit/aqc.sp
.include ../circuit/holdoff.sp

.param tphoton=3n
.csparam half={vdd/2}

Vdd vdd 0 {vdd}

* Photon pulse, shared by every pixel
Vphoton photon 0 PULSE(0 1 {tphoton} 20p 20p 50p 1)

* VHOLD = 0.00 V through the array line resistance
Vhold0 hold_drive0 0 0.00
Rhold0 hold_drive0 hold0 10k
Chold0 hold0 0 100f
Xapd0 anode0 photon apd
Canode0 anode0 0 20f $ wire load estimate
Xaqc0 anode0 rst0 det0 vdd 0 aqc
Cdet0 det0 0 5f $ wire load estimate
Crst0 rst0 0 5f $ wire load estimate
Xholdoff0 det0 hold0 rst0 vdd 0 holdoff

* VHOLD = 0.05 V through the array line resistance
Vhold1 hold_drive1 0 0.05
Rhold1 hold_drive1 hold1 10k
Chold1 hold1 0 100f
Xapd1 anode1 photon apd
Canode1 anode1 0 20f $ wire load estimate
Xaqc1 anode1 rst1 det1 vdd 0 aqc
Cdet1 det1 0 5f $ wire load estimate
Crst1 rst1 0 5f $ wire load estimate
Xholdoff1 det1 hold1 rst1 vdd 0 holdoff

* VHOLD = 0.10 V through the array line resistance
Vhold2 hold_drive2 0 0.10
Rhold2 hold_drive2 hold2 10k
Chold2 hold2 0 100f
Xapd2 anode2 photon apd
Canode2 anode2 0 20f $ wire load estimate
Xaqc2 anode2 rst2 det2 vdd 0 aqc
Cdet2 det2 0 5f $ wire load estimate
Crst2 rst2 0 5f $ wire load estimate
Xholdoff2 det2 hold2 rst2 vdd 0 holdoff

* VHOLD = 0.15 V through the array line resistance
Vhold3 hold_drive3 0 0.15
Rhold3 hold_drive3 hold3 10k
Chold3 hold3 0 100f
Xapd3 anode3 photon apd
Canode3 anode3 0 20f $ wire load estimate
Xaqc3 anode3 rst3 det3 vdd 0 aqc
Cdet3 det3 0 5f $ wire load estimate
Crst3 rst3 0 5f $ wire load estimate
Xholdoff3 det3 hold3 rst3 vdd 0 holdoff

* VHOLD = 0.20 V through the array line resistance
Vhold4 hold_drive4 0 0.20
Rhold4 hold_drive4 hold4 10k
Chold4 hold4 0 100f
Xapd4 anode4 photon apd
Canode4 anode4 0 20f $ wire load estimate
Xaqc4 anode4 rst4 det4 vdd 0 aqc
Cdet4 det4 0 5f $ wire load estimate
Crst4 rst4 0 5f $ wire load estimate
Xholdoff4 det4 hold4 rst4 vdd 0 holdoff

* VHOLD = 0.25 V through the array line resistance
Vhold5 hold_drive5 0 0.25
Rhold5 hold_drive5 hold5 10k
Chold5 hold5 0 100f
Xapd5 anode5 photon apd
Canode5 anode5 0 20f $ wire load estimate
Xaqc5 anode5 rst5 det5 vdd 0 aqc
Cdet5 det5 0 5f $ wire load estimate
Crst5 rst5 0 5f $ wire load estimate
Xholdoff5 det5 hold5 rst5 vdd 0 holdoff

* VHOLD = 0.30 V through the array line resistance
Vhold6 hold_drive6 0 0.30
Rhold6 hold_drive6 hold6 10k
Chold6 hold6 0 100f
Xapd6 anode6 photon apd
Canode6 anode6 0 20f $ wire load estimate
Xaqc6 anode6 rst6 det6 vdd 0 aqc
Cdet6 det6 0 5f $ wire load estimate
Crst6 rst6 0 5f $ wire load estimate
Xholdoff6 det6 hold6 rst6 vdd 0 holdoff

* VHOLD = 0.35 V through the array line resistance
Vhold7 hold_drive7 0 0.35
Rhold7 hold_drive7 hold7 10k
Chold7 hold7 0 100f
Xapd7 anode7 photon apd
Canode7 anode7 0 20f $ wire load estimate
Xaqc7 anode7 rst7 det7 vdd 0 aqc
Cdet7 det7 0 5f $ wire load estimate
Crst7 rst7 0 5f $ wire load estimate
Xholdoff7 det7 hold7 rst7 vdd 0 holdoff

* VHOLD = 0.40 V through the array line resistance
Vhold8 hold_drive8 0 0.40
Rhold8 hold_drive8 hold8 10k
Chold8 hold8 0 100f
Xapd8 anode8 photon apd
Canode8 anode8 0 20f $ wire load estimate
Xaqc8 anode8 rst8 det8 vdd 0 aqc
Cdet8 det8 0 5f $ wire load estimate
Crst8 rst8 0 5f $ wire load estimate
Xholdoff8 det8 hold8 rst8 vdd 0 holdoff

* VHOLD = 0.45 V through the array line resistance
Vhold9 hold_drive9 0 0.45
Rhold9 hold_drive9 hold9 10k
Chold9 hold9 0 100f
Xapd9 anode9 photon apd
Canode9 anode9 0 20f $ wire load estimate
Xaqc9 anode9 rst9 det9 vdd 0 aqc
Cdet9 det9 0 5f $ wire load estimate
Crst9 rst9 0 5f $ wire load estimate
Xholdoff9 det9 hold9 rst9 vdd 0 holdoff

* VHOLD = 0.50 V through the array line resistance
Vhold10 hold_drive10 0 0.50
Rhold10 hold_drive10 hold10 10k
Chold10 hold10 0 100f
Xapd10 anode10 photon apd
Canode10 anode10 0 20f $ wire load estimate
Xaqc10 anode10 rst10 det10 vdd 0 aqc
Cdet10 det10 0 5f $ wire load estimate
Crst10 rst10 0 5f $ wire load estimate
Xholdoff10 det10 hold10 rst10 vdd 0 holdoff

* VHOLD = 0.55 V through the array line resistance
Vhold11 hold_drive11 0 0.55
Rhold11 hold_drive11 hold11 10k
Chold11 hold11 0 100f
Xapd11 anode11 photon apd
Canode11 anode11 0 20f $ wire load estimate
Xaqc11 anode11 rst11 det11 vdd 0 aqc
Cdet11 det11 0 5f $ wire load estimate
Crst11 rst11 0 5f $ wire load estimate
Xholdoff11 det11 hold11 rst11 vdd 0 holdoff

* VHOLD = 0.60 V through the array line resistance
Vhold12 hold_drive12 0 0.60
Rhold12 hold_drive12 hold12 10k
Chold12 hold12 0 100f
Xapd12 anode12 photon apd
Canode12 anode12 0 20f $ wire load estimate
Xaqc12 anode12 rst12 det12 vdd 0 aqc
Cdet12 det12 0 5f $ wire load estimate
Crst12 rst12 0 5f $ wire load estimate
Xholdoff12 det12 hold12 rst12 vdd 0 holdoff

* VHOLD = 0.65 V through the array line resistance
Vhold13 hold_drive13 0 0.65
Rhold13 hold_drive13 hold13 10k
Chold13 hold13 0 100f
Xapd13 anode13 photon apd
Canode13 anode13 0 20f $ wire load estimate
Xaqc13 anode13 rst13 det13 vdd 0 aqc
Cdet13 det13 0 5f $ wire load estimate
Crst13 rst13 0 5f $ wire load estimate
Xholdoff13 det13 hold13 rst13 vdd 0 holdoff

* VHOLD = 0.70 V through the array line resistance
Vhold14 hold_drive14 0 0.70
Rhold14 hold_drive14 hold14 10k
Chold14 hold14 0 100f
Xapd14 anode14 photon apd
Canode14 anode14 0 20f $ wire load estimate
Xaqc14 anode14 rst14 det14 vdd 0 aqc
Cdet14 det14 0 5f $ wire load estimate
Crst14 rst14 0 5f $ wire load estimate
Xholdoff14 det14 hold14 rst14 vdd 0 holdoff

* VHOLD = 0.75 V through the array line resistance
Vhold15 hold_drive15 0 0.75
Rhold15 hold_drive15 hold15 10k
Chold15 hold15 0 100f
Xapd15 anode15 photon apd
Canode15 anode15 0 20f $ wire load estimate
Xaqc15 anode15 rst15 det15 vdd 0 aqc
Cdet15 det15 0 5f $ wire load estimate
Crst15 rst15 0 5f $ wire load estimate
Xholdoff15 det15 hold15 rst15 vdd 0 holdoff

* VHOLD = 0.80 V through the array line resistance
Vhold16 hold_drive16 0 0.80
Rhold16 hold_drive16 hold16 10k
Chold16 hold16 0 100f
Xapd16 anode16 photon apd
Canode16 anode16 0 20f $ wire load estimate
Xaqc16 anode16 rst16 det16 vdd 0 aqc
Cdet16 det16 0 5f $ wire load estimate
Crst16 rst16 0 5f $ wire load estimate
Xholdoff16 det16 hold16 rst16 vdd 0 holdoff

* VHOLD = 0.85 V through the array line resistance
Vhold17 hold_drive17 0 0.85
Rhold17 hold_drive17 hold17 10k
Chold17 hold17 0 100f
Xapd17 anode17 photon apd
Canode17 anode17 0 20f $ wire load estimate
Xaqc17 anode17 rst17 det17 vdd 0 aqc
Cdet17 det17 0 5f $ wire load estimate
Crst17 rst17 0 5f $ wire load estimate
Xholdoff17 det17 hold17 rst17 vdd 0 holdoff

* VHOLD = 0.90 V through the array line resistance
Vhold18 hold_drive18 0 0.90
Rhold18 hold_drive18 hold18 10k
Chold18 hold18 0 100f
Xapd18 anode18 photon apd
Canode18 anode18 0 20f $ wire load estimate
Xaqc18 anode18 rst18 det18 vdd 0 aqc
Cdet18 det18 0 5f $ wire load estimate
Crst18 rst18 0 5f $ wire load estimate
Xholdoff18 det18 hold18 rst18 vdd 0 holdoff

.control
save det0 rst0 det1 rst1 det2 rst2 det3 rst3 det4 rst4 det5 rst5 det6 rst6 det7 rst7 det8 rst8 det9 rst9 det10 rst10 det11 rst11 det12 rst12 det13 rst13 det14 rst14 det15 rst15 det16 rst16 det17 rst17 det18 rst18

* Stop once the longest setting has fired; the slow corner takes microseconds
stop when v(rst18) > 1.2
tran 20p 20u 0 2n

* Time DET to RST at half supply for each setting, and fail on a missing edge
let det_at = -1
let rst_at = -1
meas tran det_at when v(det0)=$&half rise=1
meas tran rst_at when v(rst0)=$&half rise=1
if det_at < 0 | rst_at < det_at
  echo "error: no hold-off at VHOLD = 0.00 V"
  quit 1
end
let holdoff = (rst_at - det_at) * 1e9
echo "sweep 0.00 $&holdoff"
let det_at = -1
let rst_at = -1
meas tran det_at when v(det1)=$&half rise=1
meas tran rst_at when v(rst1)=$&half rise=1
if det_at < 0 | rst_at < det_at
  echo "error: no hold-off at VHOLD = 0.05 V"
  quit 1
end
let holdoff = (rst_at - det_at) * 1e9
echo "sweep 0.05 $&holdoff"
let det_at = -1
let rst_at = -1
meas tran det_at when v(det2)=$&half rise=1
meas tran rst_at when v(rst2)=$&half rise=1
if det_at < 0 | rst_at < det_at
  echo "error: no hold-off at VHOLD = 0.10 V"
  quit 1
end
let holdoff = (rst_at - det_at) * 1e9
echo "sweep 0.10 $&holdoff"
let det_at = -1
let rst_at = -1
meas tran det_at when v(det3)=$&half rise=1
meas tran rst_at when v(rst3)=$&half rise=1
if det_at < 0 | rst_at < det_at
  echo "error: no hold-off at VHOLD = 0.15 V"
  quit 1
end
let holdoff = (rst_at - det_at) * 1e9
echo "sweep 0.15 $&holdoff"
let det_at = -1
let rst_at = -1
meas tran det_at when v(det4)=$&half rise=1
meas tran rst_at when v(rst4)=$&half rise=1
if det_at < 0 | rst_at < det_at
  echo "error: no hold-off at VHOLD = 0.20 V"
  quit 1
end
let holdoff = (rst_at - det_at) * 1e9
echo "sweep 0.20 $&holdoff"
let det_at = -1
let rst_at = -1
meas tran det_at when v(det5)=$&half rise=1
meas tran rst_at when v(rst5)=$&half rise=1
if det_at < 0 | rst_at < det_at
  echo "error: no hold-off at VHOLD = 0.25 V"
  quit 1
end
let holdoff = (rst_at - det_at) * 1e9
echo "sweep 0.25 $&holdoff"
let det_at = -1
let rst_at = -1
meas tran det_at when v(det6)=$&half rise=1
meas tran rst_at when v(rst6)=$&half rise=1
if det_at < 0 | rst_at < det_at
  echo "error: no hold-off at VHOLD = 0.30 V"
  quit 1
end
let holdoff = (rst_at - det_at) * 1e9
echo "sweep 0.30 $&holdoff"
let det_at = -1
let rst_at = -1
meas tran det_at when v(det7)=$&half rise=1
meas tran rst_at when v(rst7)=$&half rise=1
if det_at < 0 | rst_at < det_at
  echo "error: no hold-off at VHOLD = 0.35 V"
  quit 1
end
let holdoff = (rst_at - det_at) * 1e9
echo "sweep 0.35 $&holdoff"
let det_at = -1
let rst_at = -1
meas tran det_at when v(det8)=$&half rise=1
meas tran rst_at when v(rst8)=$&half rise=1
if det_at < 0 | rst_at < det_at
  echo "error: no hold-off at VHOLD = 0.40 V"
  quit 1
end
let holdoff = (rst_at - det_at) * 1e9
echo "sweep 0.40 $&holdoff"
let det_at = -1
let rst_at = -1
meas tran det_at when v(det9)=$&half rise=1
meas tran rst_at when v(rst9)=$&half rise=1
if det_at < 0 | rst_at < det_at
  echo "error: no hold-off at VHOLD = 0.45 V"
  quit 1
end
let holdoff = (rst_at - det_at) * 1e9
echo "sweep 0.45 $&holdoff"
let det_at = -1
let rst_at = -1
meas tran det_at when v(det10)=$&half rise=1
meas tran rst_at when v(rst10)=$&half rise=1
if det_at < 0 | rst_at < det_at
  echo "error: no hold-off at VHOLD = 0.50 V"
  quit 1
end
let holdoff = (rst_at - det_at) * 1e9
echo "sweep 0.50 $&holdoff"
let det_at = -1
let rst_at = -1
meas tran det_at when v(det11)=$&half rise=1
meas tran rst_at when v(rst11)=$&half rise=1
if det_at < 0 | rst_at < det_at
  echo "error: no hold-off at VHOLD = 0.55 V"
  quit 1
end
let holdoff = (rst_at - det_at) * 1e9
echo "sweep 0.55 $&holdoff"
let det_at = -1
let rst_at = -1
meas tran det_at when v(det12)=$&half rise=1
meas tran rst_at when v(rst12)=$&half rise=1
if det_at < 0 | rst_at < det_at
  echo "error: no hold-off at VHOLD = 0.60 V"
  quit 1
end
let holdoff = (rst_at - det_at) * 1e9
echo "sweep 0.60 $&holdoff"
let det_at = -1
let rst_at = -1
meas tran det_at when v(det13)=$&half rise=1
meas tran rst_at when v(rst13)=$&half rise=1
if det_at < 0 | rst_at < det_at
  echo "error: no hold-off at VHOLD = 0.65 V"
  quit 1
end
let holdoff = (rst_at - det_at) * 1e9
echo "sweep 0.65 $&holdoff"
let det_at = -1
let rst_at = -1
meas tran det_at when v(det14)=$&half rise=1
meas tran rst_at when v(rst14)=$&half rise=1
if det_at < 0 | rst_at < det_at
  echo "error: no hold-off at VHOLD = 0.70 V"
  quit 1
end
let holdoff = (rst_at - det_at) * 1e9
echo "sweep 0.70 $&holdoff"
let det_at = -1
let rst_at = -1
meas tran det_at when v(det15)=$&half rise=1
meas tran rst_at when v(rst15)=$&half rise=1
if det_at < 0 | rst_at < det_at
  echo "error: no hold-off at VHOLD = 0.75 V"
  quit 1
end
let holdoff = (rst_at - det_at) * 1e9
echo "sweep 0.75 $&holdoff"
let det_at = -1
let rst_at = -1
meas tran det_at when v(det16)=$&half rise=1
meas tran rst_at when v(rst16)=$&half rise=1
if det_at < 0 | rst_at < det_at
  echo "error: no hold-off at VHOLD = 0.80 V"
  quit 1
end
let holdoff = (rst_at - det_at) * 1e9
echo "sweep 0.80 $&holdoff"
let det_at = -1
let rst_at = -1
meas tran det_at when v(det17)=$&half rise=1
meas tran rst_at when v(rst17)=$&half rise=1
if det_at < 0 | rst_at < det_at
  echo "error: no hold-off at VHOLD = 0.85 V"
  quit 1
end
let holdoff = (rst_at - det_at) * 1e9
echo "sweep 0.85 $&holdoff"
let det_at = -1
let rst_at = -1
meas tran det_at when v(det18)=$&half rise=1
meas tran rst_at when v(rst18)=$&half rise=1
if det_at < 0 | rst_at < det_at
  echo "error: no hold-off at VHOLD = 0.90 V"
  quit 1
end
let holdoff = (rst_at - det_at) * 1e9
echo "sweep 0.90 $&holdoff"
.endc

.end
