Junction conduction at large input
==================================

b4's input SPDT is the first device after RF_IN, so its COM and arm nodes carry the full input swing. In
code 63 its delay arm (A) is on and its reference arm (B) is off and shunted. At a large swing a junction of
its nfets becomes forward biased. With the bodies at VSS, as first drawn, these were the drain and source
junctions on the negative half cycle. With the bodies floated, as built now, it is the source junction of a
shunt device, whose source is VSS, when the body rises with the swing. Near P1dB such a junction carries tens
of microamperes or more, so P1dB (``input_p1db``) lies past the onset of junction current, and the largest input
that leaves the junctions off is given as the maximum input power.

Probe
-----

The p1db bench saves BSIM4's ``ibd`` and ``ibs`` of every nfet of b4's input SPDT (the four series groups of
each arm and both shunts). They are the diode currents of the drain and source junctions alone, forward positive, without the
displacement current of the junction capacitance, so they stay at picoamperes until a junction conducts. For
each power level the post takes the highest of these currents over the last 2 ns (the window of the P1dB
fit, after 18 ns of settling) and interpolates it exponentially in dBm between levels. The logarithm of a
diode current is convex in dBm, so the interpolation errs toward a lower maximum. ``max_input_dbm`` is
the available input power at which that peak reaches 10 uA. If no level reaches it, the highest level is
printed with ``junction_onset_reached`` = 0. If the lowest level already passes it, the post fails.

The onset is 10 uA for two reasons, both seen with the bodies at VSS (``p1db``, tt to fast_hot, earlier
revision):

- A conducting junction passes current for a small part of each cycle, so its average is about a tenth of
  its peak (0.8 uA against 7.7 uA at 6 dBm and tt), and the peak is under a thousandth of the 12.6 mA peak
  signal current at that level. The distortion and rectified bias it adds are negligible.
- Near the onset the current rises a decade every 0.9 to 1.8 dB (slow_cold to fast_hot), so an onset of
  1 uA or 100 uA would move the maximum by about that much, and a finer choice carries no meaning.

Floated body
------------

The SPDTs now sit in isolated p-wells with their bodies floated through 20 kOhm and the deep n-well at VDD,
and the p1db bench probes the four series groups of each arm, both shunts, and the p-well's own junction to
the deep n-well. ngspice's diode ``id`` includes the charging current of the junction capacitance (162 uA at
-10 dBm here), so the bench takes ``id`` less ``capcur`` for the well.

The floated body follows the swing of the RF nodes through the junction capacitances, so the drain and source
junctions of the series devices stay far from conduction. The junction that conducts first is now the source
junction of the on arm's shunt device (``shunt_a_source``, arm A is the delay arm in code 63), whose source
sits at VSS while the body rises on the positive half cycle. It is the highest current at every level and
corner. The sweep stops at 15 dBm, because the transient does not converge at 16 dBm in the driver of b5
(``p1db``, tt, one run). A P1dB above 15 dBm is printed as 15 dBm with ``p1db_compressed`` = 0, a lower bound.

Figures
-------

.. list-table:: Input limits in code 63 at 3 GHz (``p1db``, extracted core, revision ceec456d5172)
   :header-rows: 1

   * - Corner
     - ip1db_dbm
     - max_input_dbm
     - Small-signal gain, dB
     - Peak junction current at 15 dBm, uA
   * - tt
     - above 15 (gain down 0.84 dB at 15)
     - 14.5
     - -12.09
     - 14.3
   * - slow_cold
     - above 15 (gain down 0.55 dB at 15)
     - above 15 (onset not reached)
     - -11.60
     - 7.1
   * - fast_hot
     - 14.3
     - 12.4
     - -13.22
     - 21.7

.. list-table:: Gain and peak junction current against input power (``p1db``, tt, extracted core)
   :header-rows: 1

   * - Available input, dBm
     - Gain, dB
     - Peak junction current
   * - -10
     - -12.09
     - 0.12 pA
   * - 2
     - -12.11
     - 13 pA
   * - 6
     - -12.12
     - 0.46 nA
   * - 10
     - -12.16
     - 40 nA
   * - 12
     - -12.25
     - 0.77 uA
   * - 13
     - -12.37
     - 1.8 uA
   * - 14
     - -12.60
     - 7.1 uA
   * - 15
     - -12.92
     - 14.3 uA

The maximum input is lowest at fast_hot (12.4 dBm), where the hot junction conducts at a lower forward voltage,
and P1dB there is 14.3 dBm. Over the crossings it falls further, to 12.1 dBm at ff_hot_cap_high (crossings
note). Both lie far above the specification's 0 dBm, and the maximum input lies 2 dB below
P1dB at fast_hot. The per-level figures come from the bench's own files, read with a throwaway script around
the project's measurement code.

On the switch with its body at VSS the source junction of the off series device (``series_b_source``) conducted
first, and the line gave ip1db_dbm 10.47, 11.10 and 9.59 with max_input_dbm 6.14, 8.27 and 3.87 at tt,
slow_cold and fast_hot (``p1db``, extracted core, earlier revision).

With the deep n-well first drawn at VSS the transient stopped at 6 dBm with a timestep too small at b4's input
body node (see the switch body note). With it at VDD the sweep runs to 15 dBm at every corner.

Open: the transient at two crossings
------------------------------------

After b3 was given its third delay section, ``make crossings`` at revision ceec456d5172 lost the 14 and 15 dBm
levels at ss_cold_cap_low and ff_hot_low_vdd: the transient stopped with a timestep too small, and ngspice
named an internal node of an output nfet of b4's or b5's driver. The design review traced the stop to a
positive peak of the swing at b4's input COM, where that SPDT's p-well conducts to VSS through the source
junction of its on shunt device (the junction that conducts first, above), and the step collapses in the
driver node that the swing reaches through the 10 kOhm gate resistors. The same crossings had run through on
the line before, and the three locked corners run through.

These changes were tried on the crossing's deck, and none is kept:

- A step held to 1 ps stopped in the same way at ss_cold_cap_low.
- The gear method ran every level through at all four crossings, but stopped at tt (timestep too small in
  b1's driver at 8.1 ns of one level), so the bench would fail at a locked corner. It also damps the junction
  currents: at fast_hot with a 1 ps step it gave 1.7, 0.7 and 0.2 uA at 12, 13 and 14 dBm, falling as the
  swing grows, where the trapezoidal rule gives 8.8 and 12.4 uA at 12 and 13 dBm with a 1 ps step and 8.5
  and 12.9 uA with the bench's 2 ps (one-off runs of the fast_hot deck, not kept).
- In the design review's trials, 10 pF holding every select line did not help, the coarse drivers replaced
  by resistors moved the stop into b2's driver, and ".option xmu=0.45" ran through but moved the gain at
  -10 dBm by 0.13 dB.
- ".option xmu=0.49" ran every level at ff_hot_low_vdd (P1dB 14.37 dBm, maximum input 13.2 dBm) but stopped
  at 15 dBm at ss_cold_cap_low, 0.48 ns into the level with the step collapsing in b4's driver, after
  0.42 dB of compression at 14 dBm. At tt it moved the gain at -10 dBm from -12.087 to -12.120 dB and left
  the compression at every level within 0.01 dB of the default, with a maximum input of 14.24 against
  14.48 dBm (p1db on a copy of the deck with the option added, at those crossings and at tt, this branch at
  revision c9252e1, not kept; the default at tt from the bench itself at the same revision).

The trapezoidal figures agree between the two steps, and xmu=0.49 still fails one crossing and moves the
locked corners' figures, so the bench keeps ngspice's default integration and its figures. P1dB at those
two crossings is given as at least 13 dBm, the last level that ran with the bench as it is, and it stands in
the pending list. At 13 dBm the line had compressed by 0.23 dB at ss_cold_cap_low and 0.54 dB at
ff_hot_low_vdd, and no junction had reached 10 uA (0.40 and 6.3 uA), so the maximum input lies above 13 dBm
there too (the complete levels of those runs, read with a throwaway script around the project's measurement
code).
