Junction conduction at large input
==================================

b4's input SPDT is the first device after RF_IN, so its COM and arm nodes carry the full input swing. In
code 63 its delay arm (A) is on and its reference arm (B) is off and shunted. On the negative half cycle the
node swings below VSS, and the drain- and source-to-body junctions of its nfets, whose bodies sit at VSS,
become forward biased. Near input P1dB these junctions carry milliamperes, and the off devices turning on set
the 1 dB point. P1dB (``input_p1db``) therefore lies past the onset of junction current, and the largest input
that leaves the junctions off is given as the maximum input power.

Probe
-----

The p1db bench saves BSIM4's ``ibd`` and ``ibs`` of the four nfets of b4's input SPDT (series and shunt, both
arms). They are the diode currents of the drain and source junctions alone, forward positive, without the
displacement current of the junction capacitance, so they stay at picoamperes until a junction conducts. For
each power level the post takes the highest of the eight currents over the last 2 ns (the window of the P1dB
fit, after 18 ns of settling) and interpolates it exponentially in dBm between levels. The logarithm of a
diode current is convex in dBm, so the interpolation errs toward a lower maximum. ``max_input_dbm`` is
the available input power at which that peak reaches 10 uA. If no level reaches it, the highest level is
printed with ``junction_onset_reached`` = 0. If the lowest level already passes it, the post fails.

The onset is 10 uA for two reasons:

- A conducting junction passes current for a small part of each cycle, so its average is about a tenth of
  its peak (0.8 uA against 7.7 uA at 6 dBm and tt), and the peak is under a thousandth of the 12.6 mA peak
  signal current at that level. The distortion and rectified bias it adds are negligible.
- Near the onset the current rises a decade every 0.9 to 1.8 dB (slow_cold to fast_hot), so an onset of
  1 uA or 100 uA would move the maximum by about that much, and a finer choice carries no meaning.

Floated body
------------

The SPDTs now sit in isolated p-wells with their bodies floated through 20 kOhm, and the p1db bench probes the
four series groups of each arm, both shunts, and the p-well's own junction to the deep n-well. ngspice's diode
``id`` includes the charging current of the junction capacitance (162 uA at -10 dBm here), so the bench takes
``id`` less ``capcur`` for the well. On the floated body the drain and source junctions stay far from
conduction up to 4 dBm: the highest is the source junction of the off series group (``series_b1_source``) at
0.10 pA at -10 dBm and 20 pA at 4 dBm (``p1db``, tt, extracted core), against 0.21 uA at 4 dBm with the body at
VSS, because the floated body follows the swing.

At 6 dBm and above the transient stops with a timestep too small at b4's input body node
(``xdut.xb4.xsw_in.body``), so ``p1db`` on the floated body gives neither ``ip1db_dbm`` nor
``max_input_dbm`` and the row fails. The gain up to 4 dBm is -13.28 to -13.30 dB, so compression has not
begun there. Whether the p-well junction conducts first is not known yet, since the run that saved the well
current took its ``id`` with the charging current. The figures below belong to the SPDT with its body at VSS.

Figures
-------

.. list-table:: Input limits in code 63 at 3 GHz (``p1db``, extracted core)
   :header-rows: 1

   * - Corner
     - ip1db_dbm
     - max_input_dbm
     - Peak junction current at 8 / 10 dBm, mA
   * - tt
     - 10.47
     - 6.14
     - 0.34 / 1.97
   * - slow_cold
     - 11.10
     - 8.27
     - 0.005 / 1.01
   * - fast_hot
     - 9.59
     - 3.87
     - 1.14 / 2.69

.. list-table:: Peak junction current against input power (``p1db``, tt, extracted core)
   :header-rows: 1

   * - Available input, dBm
     - Gain, dB
     - Peak junction current
   * - -10
     - -13.43
     - 1.4 pA
   * - 0
     - -13.49
     - 0.94 nA
   * - 4
     - -13.59
     - 0.21 uA
   * - 6
     - -13.68
     - 7.7 uA
   * - 8
     - -13.87
     - 0.34 mA
   * - 10
     - -14.29
     - 1.97 mA

At every level and corner the highest current is the source junction of the off series device
(``series_b_source``), whose source is the COM node. The maximum input is lowest at fast_hot (3.87 dBm), where
the hot junctions conduct at a lower forward voltage.
