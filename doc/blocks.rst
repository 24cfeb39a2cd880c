Blocks and interfaces
=====================

Every block is one ``.subckt`` in ``blocks/NAME.spice``, built from the PDK's
devices (``sg13_lv_nmos``, ``sg13_lv_pmos``, ``npn13G2``, ``cap_cmim``,
``rppd``) and, where a gate is a plain gate, the standard cells of
``sg13g2_stdcell``. A block file holds its own subcircuits and nothing else:
no ``.include``, no models, no ``.param`` outside the subcircuit. The coil's
L, R and C are the only ideal elements in the IP. ``blocks/pll.spice`` joins
the blocks.

Conventions
-----------

* Supplies are the last two ports of every block, ``vdd vss``, except ``lpf``
  and ``coil``, which have only ``vss``. The supply is 1.2 V, 1.14 to 1.26 V
  over corners.
* Buses are written MSB first as separate ports: ``code10 ... code0``,
  ``band4 ... band0``, ``p4 ... p0``, ``s1 s0``, ``trim4 ... trim0``,
  ``count11 ... count0``, ``cp_code4 ... cp_code0``, ``vco_code4 ... vco_code0``.
* Logic levels are CMOS, 0 V and vdd. Enables are asserted high.
* The PFD, the BBPD, the counter's load and the logic act on rising edges.
* Multiples are written by repeating an instance or with ``ng=``; never
  ``m=`` on a subcircuit, since ngspice can drop it silently.
* Wire loads are the PDK's ``cparasitic`` (``Xw1 net vss cparasitic c=5f``).
  MOS junction areas are given (``as ad ps pd``) where a device is not a
  standard cell. A drawn block (so far ``dtc``) carries no wire loads: its
  extracted layout holds them, and its schematic is the LVS reference.

Bias currents
-------------

.. list-table::
   :header-rows: 1

   * - Net
     - Direction
     - Value at code 16 (or fixed)
     - Received by
   * - ``ibias_cp``
     - bias sources it into the pump
     - 30 uA, 1.875 uA a code step; the pump mirrors it 1:8 to Icp (240 uA)
     - a diode-connected ``sg13_lv_nmos`` in ``cp``
   * - ``ibias_vco``
     - bias sinks it from the oscillator
     - 100 uA, 6.25 uA a code step at 27 C, in proportion to absolute
       temperature; the oscillator mirrors it 1:21 (2.1 mA)
     - a diode-connected ``sg13_lv_pmos`` in ``vco``, RC-filtered to its source
   * - ``ibias_var``
     - bias sinks it from the oscillator
     - 6.25 uA, fixed; the oscillator mirrors it 4:3 into its varactor taps
     - a diode-connected ``sg13_lv_pmos`` in ``vco``
   * - ``ibias_cml``
     - a gate voltage, shared by ``vcobuf``, ``presc`` and ``outbuf``
     - set by a diode-connected unit ``sg13_lv_nmos w=2u l=0.5u ng=1`` that
       carries 50 uA; each tail of a CML stage is ``k`` repeated units for
       ``k`` times 50 uA
     - NMOS tails in each CML block
   * - ``ibias_dtc``
     - bias sources it into the DTC
     - 20 uA, fixed
     - a diode-connected ``sg13_lv_nmos`` in ``dtc``
   * - ``vpre``
     - a voltage
     - 0.60 V within 30 mV; presets 38 pF through the pump's switch within 1 us
     - the preset switch in ``cp``

Signals
-------

* ``vcobuf`` outputs CML at about vdd - 0.25 V common mode and at least
  0.25 V single-ended peak-to-peak at 4.2 GHz, loaded by ``presc`` and
  ``outbuf``.
* ``presc`` divides by 3 while ``mod`` is high and by 2 while it is low;
  the moment at which it samples ``mod`` is given in its file's comment.
  Its output is CML with the same levels as ``vcobuf``'s.
* ``counter`` loads ``p`` and ``s`` at each rising edge of ``div`` and makes
  ``div`` rise once every ``2P + S`` oscillator periods (P from 8 to 31, S from
  0 to 3, S less than P). ``div`` stays high for at least 1.8 ns and low for at least 2 ns, which
  the DTC needs.
* ``dtc`` delays the rising edge of ``div`` to ``fb`` by a delay that grows
  with ``code`` (code 0 the least). The code changes only while ``div`` is
  high, after the rising edge has left.
* ``fcount`` counts rising edges of ``clk`` while ``gate`` is high, holds its
  count while ``gate`` is low and clears while ``clear`` is high.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Ports in order
   * - refbuf
     - ``ref_in ref vdd vss``
   * - pfd
     - ``ref fb up upb dn dnb vdd vss``
   * - bbpd
     - ``ref fb trim4 trim3 trim2 trim1 trim0 bbpd_q vdd vss``
   * - cp
     - ``up upb dn dnb ibias cp_en preset vpre vctrl vdd vss``
   * - lpf
     - ``vctrl vss``
   * - vco
     - ``vctrl band4 band3 band2 band1 band0 ibias ivar vco_en outp outn vdd vss``
   * - coil
     - ``a b ct vss``
   * - vcobuf
     - ``inp inn ibias outp outn vdd vss``
   * - presc
     - ``inp inn mod ibias outp outn vdd vss``
   * - cml2cmos
     - ``inp inn out vdd vss``
   * - counter
     - ``clk p4 p3 p2 p1 p0 s1 s0 mod div vdd vss``
   * - fcount
     - ``clk gate clear count11 ... count0 vdd vss``
   * - dtc
     - ``div code10 ... code0 ibias fb vdd vss``
   * - outbuf
     - ``inp inn ibias clk_out vdd vss``
   * - bias
     - ``cp_code4 ... cp_code0 vco_code4 ... vco_code0 en ibias_cp ibias_vco
       ibias_var ibias_cml ibias_dtc vpre vdd vss``
