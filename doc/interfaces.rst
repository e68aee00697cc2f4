Block interfaces
================

Every leaf cell is an xschem schematic in ``cells/``, netlisted by ``make cells`` into
``build/cells/CELL.spice`` as a subcircuit whose ports follow the order of the pin
instances in the file. The levels above (``spice/``) are hand-written SPICE.

Supplies
--------

=======  ==========  ==========================================================
net      nominal     notes
=======  ==========  ==========================================================
vcc      2.5 V       CML data and clock path, ±5 %
vdd      1.2 V       sg13_lv CMOS, bias, DACs, detector, ±5 %, independent of vcc
gnd      0 V         substrate and both returns
=======  ==========  ==========================================================

Supply ports come last in every cell, in the order ``vcc vdd gnd``, and only those
that the cell uses. The cells are designed to keep every sg13_lv device within 1.32 V
between any two terminals. With ``pd`` high this fails in the CML 1:8: a tail device of
its first 1:2 stage exceeds 1.32 V at the slow corner with both supplies high, because
with the tails off the clock pair's common emitter floats up toward its followers. A lv
device serving a vcc node sits below an npn13G2 cascode, or behind a capacitor with a DC
path to ground.

Signal classes
--------------

========  ==================================================================================
class     definition
========  ==================================================================================
cml       differential, rppd loads to vcc, single-ended swing 300 mV at tt (250 to 400 mV
          over corners), common mode vcc - 0.15 V. Every CML port between blocks is of this
          class. A cell that needs a lower level (the clock pair of a latch) shifts its own
          input with emitter followers inside the cell.
cmos      0 V or vdd, rail to rail, from sg13_lv inverters.
code      cmos, static during a run, from the logic's registers.
vbn       bias voltage from ``bias``. The unit device ``sg13_lv_nmos w=10u l=0.5u ng=2``
          carries 100 uA at vbn with its drain at 0.25 V or more. Tails are m units.
========  ==================================================================================

Tail nodes must stay at 0.25 V or more at the cold corner (vcc 2.375 V, -20 °C), the
corner of stacked Vbe. A differential port is written ``NAME_p NAME_n``, a code bit
``NAME0`` (LSB) upwards.

Cells and ports
---------------

===================  ===================================================================  =========
cell                 ports, in order                                                      owner
===================  ===================================================================  =========
bias                 iref pd vbn vcc vdd gnd                                              lane
rx_pad               pad vcc gnd                                                          front end
rx_termination       in_p in_n vcm vcc gnd                                                front end
ctle                 in_p in_n vcm cal_zero out_p out_n vbn vcc vdd gnd                   front end
dfe_latch            d_p d_n clk_p clk_n thr_p thr_n q_p q_n vbn vcc gnd                  DFE
trim_dac             code0..code5 out_p out_n vbn vcc vdd gnd                             DFE
h1_dac               code0..code5 sign a_p a_n b_p b_n vbn vcc vdd gnd                    DFE
dfe_mux              a_p a_n b_p b_n sel_p sel_n cal_a cal_b out_p out_n vbn vcc vdd gnd  DFE
decision_ff          d_p d_n clk_p clk_n q_p q_n vbn vcc gnd                              DFE
clock_buffer         in_p in_n out_p out_n vbn vcc gnd                                    DFE
pd_converter         in_p in_n out_p out_n vbn vcc vdd gnd                                detector
vco_level_shift      in_p in_n out_p out_n vbn vcc vdd gnd                                detector
phase_detector       d_p d_n lo_p lo_n out_p out_n vbn vdd gnd                            detector
vi_stage             in_p in_n enable gain0 gain1 pump_up pump_down out_p out_n vbn vdd gnd  detector
loop_filter          p n preset vdd gnd                                                   detector
ring_vco             ctl_p ctl_n band0..band6 i_p i_n q_p q_n vbn vcc vdd gnd             clock
quadrant_select      i_p i_n q_p q_n quad0 quad1 out_p out_n vbn vcc vdd gnd              clock
delay_line           in_p in_n code0..code4 out_p out_n vbn vcc vdd gnd                   clock
cml_div2             clk_p clk_n i_p i_n q_p q_n vbn vcc gnd                              deserializer
cml_demux2           d_p d_n clk_p clk_n e_p e_n o_p o_n vbn vcc gnd                      deserializer
cml_to_cmos          in_p in_n pd out vbn vcc vdd gnd                                     deserializer
cmos_div4            clk pd clk4 gray0 gray1 window0..window3, window0_n..window3_n vdd gnd deserializer
cmos_demux4          d window0..window3, window0_n..window3_n q0 q1 q2 q3 vdd gnd         deserializer
===================  ===================================================================  =========

Port meanings that are not obvious from the names:

- ``rx_termination.vcm``: the centre tap (vcc - 0.5 V), also the bases of the CTLE's
  zero-input pair.
- ``ctle.cal_zero``: cmos, high steers the CTLE tail into its zero-input pair.
- ``dfe_latch.thr_p/thr_n``: current summing nodes on the master's loads. The trim DAC
  and the h1 DAC sink their currents there through npn cascodes.
- ``h1_dac``: sinks +h1 into latch A (``a_p/a_n``) and -h1 into latch B (``b_p/b_n``)
  with ``sign`` low, and the opposite with ``sign`` high. ``sign`` is a static code,
  outside the decision loop.
- ``dfe_mux.sel_p/sel_n``: the last decision (cml, from the decision flip-flop).
  ``cal_a`` and ``cal_b`` (cmos) force the output to A or B during offset calibration.
- ``pd_converter.out_p/out_n``: complementary cmos data for the detector's switch drivers.
- ``vco_level_shift.out_p/out_n``: the ring's I phase at the common mode that the
  detector's pair needs, in the vdd domain.
- ``phase_detector.out_p/out_n``: the sampled voltages, to the V/I stage.
- ``vi_stage.out_p/out_n``: currents into the loop filter. ``enable`` low holds the filter.
  ``pump_up`` or ``pump_down`` high, with ``enable`` low, steers the whole full-scale
  current into the filter in one direction, for the frequency pull.
- ``loop_filter.p/n``: the control voltage of the ring (``ring_vco.ctl_p/ctl_n``), common
  mode near vdd/2. ``preset`` (cmos) high sets both nodes to mid-scale, so that band search
  and every wake start from the centre of the tuning range.
- ``ring_vco.ctl_p/ctl_n``: the ring's gain is about 0.5 GHz/V on ctl_p - ctl_n over
  ±0.3 V at least, with the band code fixed.
- ``cml_div2``: ``i`` and ``q`` are the master and slave outputs, a quadrature pair at half
  the clock rate.
- ``cml_demux2``: ``e`` carries the bit taken on the rising clock edge, ``o`` the other one,
  both retimed to the rising edge.
- ``cmos_div4``: divides the 1.25 GHz cmos clock by four. ``pd`` high holds it, and it is
  released synchronously. ``clk4`` is the 312.5 MHz half-word clock, ``gray0/gray1`` its
  2-bit Gray state. ``window0..window3`` (and their complements) are the four count
  states decoded, one 1.25 GHz period each, which close the capture latches of the 1:4 cells.
- ``cmos_demux4``: captures ``d`` at the close of each window into ``q0..q3``; ``q0`` and
  ``q1`` are moved to the bus in window 2, so the four outputs change within one word and
  are read on the falling edge of ``clk4``.

Loads and parasitics
--------------------

MOS instances carry their junction areas (as, ad, ps, pd) written out on the instance,
from the kit's pre-layout formula (odd ng: as = ad = w/ng (z1 + (ng-1)/2 z2); even ng:
as = w/ng (2 z1 + (ng-2)/2 z2), ad = w/ng z2 ng/2; z1 = 0.34 um, z2 = 0.38 um). Every
internal net longer than a device pitch carries an estimated wire load, a capacitor
named ``Cw_NET`` at 0.1 fF/um of estimated route (2 fF at least on a CML output). Nets
between blocks get their wire loads in the level above.

Rules for the training logic
----------------------------

The training logic is not built in this release. The lane's ports are drawn for it, and
these rules from the design review (R11 to R14 in ``doc/design_review.rst``) bind it:

- Hold ``preset`` high with ``vi_enable`` low from reset through band search, and raise it
  again at every wake before ``vi_enable`` goes high, so that neither a failed lock nor
  filter leakage over a long idle leaves the loop at an end of its range.
- After training, track the detector path delay with a replica of the converter and
  switch drivers measured against ref_clk, and step the delay code by its change.
- Count the 312.5 MHz clock in Gray code on both of its edges, capture both counts with
  ``gray0/gray1`` on one ref_clk edge, and let the state choose the count that was not
  changing.
- Reset to the slowest band, and constrain the logic and ``cmos_div4`` to the fastest band
  that the search can try, with slow CMOS and fast ring components. The dividers' highest
  toggle rates are in the datasheet.
