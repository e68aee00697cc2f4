* bench transmitter

* drive_p and drive_n are the open-circuit source nodes (pwl from rxlane.prbs)
.subckt transmitter drive_p drive_n tx_p tx_n gnd
rsource_p drive_p tx_p 50
rsource_n drive_n tx_n 50
cpad_p tx_p gnd 200f
cpad_n tx_n gnd 200f
.ends transmitter
