* bench transmitter and coupling capacitors

* drive_p and drive_n are the open-circuit source nodes (pwl from rxlane.prbs)
.subckt transmitter drive_p drive_n tx_p tx_n gnd
rsource_p drive_p tx_p 50
rsource_n drive_n tx_n 50
cpad_p tx_p gnd 200f
cpad_n tx_n gnd 200f
.ends transmitter

* placed between the channel output and the receiver pads
* 100 nF against 100 ohm per side puts the high-pass corner near 16 kHz, far below
* the 127-bit pattern rate, so a balanced pattern shows no baseline wander.
.subckt coupling in_p in_n out_p out_n
cblock_p in_p out_p 100n
cblock_n in_n out_n 100n
.ends coupling
