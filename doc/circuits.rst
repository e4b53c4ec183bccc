Circuits
========

The up-shifters move a signal from the 1.2 V domain (VDDL) into a 3.3 V row (VDDH). We port them from
two reference documents. Bi-directional Input/Output Circuits with Integrated Level Shifters for
Near-threshold Computing gives the cross-coupled and current-mirror shifters (section I, Fig. 1) and
the single-ended one (section II) in a 130 nm process (section IV-A). Level Shifter Design for Low
Power Applications gives the conventional, single-supply and contention-mitigated shifters and their
stacked variants (sections 1 and 2) in a 0.35 um process (section 3). Only the cross-coupled and
single-ended shifters are drawn so far, and the others are listed in ``signoff/pending``. The figures
of both documents did not survive the text conversion, so every circuit here is read from the text and
sized again for the kit's thick-oxide devices. Every device that sees more than 1.32 V between any two
terminals is an HV device (sg13_hv_nmos, sg13_hv_pmos). An LV device (sg13_lv_nmos, sg13_lv_pmos) is
used only where an input stage runs from VDDL alone, and no HV PMOS runs from VDDL, because in the VDDH
NWell its body would sit 2 V above its source.

Every shifter is sized on the schematic to convert with VDDL at 0.95 V over -40 to 125 C and VDDH from
3.0 to 3.6 V at the ss and sf processes, and is checked at tt and ff too. A shifter converts when X
reaches 90% of VDDH within 20 ns of A rising and falls below 10% within 20 ns of A falling, with a
10 fF load. The hardest case for both is ss at -40 C with VDDH at 3.6 V, where the NMOS, whose gate
sees only VDDL, is weakest against the PMOS it must overpower.

The sizing decks are in ``benches/sizing`` and run with ``benches/sizing/run.sh``. The figures in this
document come from that command at commit ba6d5ee, and those of ts33_isolo_1 at commit d5ae9a5. The
same figures after extraction come from signoff's benches and are in ``doc/datasheet.rst``.

Single-ended shifter, ts33_lsup_se_1
------------------------------------

Source: Bi-directional Input/Output Circuits with Integrated Level Shifters for Near-threshold
Computing, section II.

::

    VDDH ----+--------------+
             |              |
        P1 (gate VSS)   P2 (gate OUTB)
             |              |
    A --N1-- OUTB ---+-- N2-- OUT --[inv]-- XB --[inv]-- X
             |       |      |
            VSS      +-- (gates of N2 and P2)

A wide HV NMOS N1, gated by A, pulls the inner node OUTB down against an always-on HV PMOS load P1.
OUTB drives the gates of a narrow HV NMOS N2 and of OUT's PMOS load P2, so OUT = !OUTB, and X is taken
from OUT through two HV inverters, so X = A.

The text leaves two connections open, and we chose as follows.

- P1's gate is on VSS. The text says that while A is high there is "a direct path from VDDH to ground
  through P1 and N1", so P1 conducts with OUTB low, which rules out a gate on OUT. The cell therefore
  draws static current from VDDH while A is high, and P1 is made long to bound it.
- P2's gate is on OUTB, and X comes from OUT. The plan first took X from OUTB, which left N2 driving a
  node that nothing reads. ``benches/review/se_branch.sp`` showed that X was then correct with N2's gate
  cut, so the planted fault se_gate_cut would have been caught by LVS alone (second design review,
  case 2). With P2 on OUTB and X from OUT, N2 sets the output: with its gate cut, X stays high.

=======  ========================  ===================================================================
device   size (W/L um)             reason
=======  ========================  ===================================================================
N1       2.0/0.45                  one finger in the PWell band. At ss, -40 C, 3.6 V it converts down
                                   to VDDL 0.795 V; a 1 um N1 only to 0.856 V, and 2.9 um gains 25 mV
                                   more for more input and OUTB capacitance
P1       0.3/6.5, gate on VSS      the shortest load that keeps the static current at most 10 uA with
                                   margin at ff, -40 C, 3.6 V, VDDL 1.32 V (7.63 uA); 5 um gave
                                   9.99 uA
N2       0.5/0.45                  narrow, as in the paper; its gate sees all of VDDH
P2       0.6/0.40                  small, because only the weak P1 charges OUTB; 1 um slows X's fall
                                   at ss, 125 C from 2.99 to 3.71 ns
XB       0.5/0.45 and 1.0/0.40     first buffer inverter
X        1.0/0.45 and 2.0/0.40     the same drive as ts33_inv_1
=======  ========================  ===================================================================

On the schematic the static VDDH current with A high is 4.69 uA at tt, 25 C, 3.3 V and 7.63 uA at ff,
-40 C, 3.6 V. With A low it is leakage only, 1.13 nA at most. The falling edge is the slow one,
because only P1 charges OUTB: A to X is 0.36 ns rising and 1.79 ns falling at tt, 25 C with 10 fF, and
3.02 ns falling at worst over the sizing conditions.

Cross-coupled shifter, ts33_lsup_cc_1
-------------------------------------

Source: Bi-directional Input/Output Circuits with Integrated Level Shifters for Near-threshold
Computing, section I, Fig. 1(a).

An LV inverter on VDDL makes AB from A. Two HV NMOS pull OUTB down when A is high and OUT down when AB
is high. Two cross-coupled HV PMOS on VDDH, each gated by the other node, pull the other side up. The
HV output inverter is driven from OUTB, so X = A. The core is bistable and draws only leakage in
either state.

=======  ========================  ===================================================================
device   size (W/L um)             reason
=======  ========================  ===================================================================
ABN      LV 0.40/0.13              makes AB; the LV pair's size moved the lowest VDDL by 4 mV at most
ABP      LV 0.70/0.13, on VDDL     pulls AB up onto NAB's wide gate; fits the LV island
NA, NAB  5.6/0.45 in 2 fingers     their gates see only VDDL, yet they must overpower a PMOS whose gate
                                   is at 0 V. 2.8 um fingers use the PWell band's height, so the width
                                   costs no cell width; 4 um was 20 mV worse
POUTB,   0.30/2.0                  weak loads; L trades margin against X's fall delay (1.5 um gave
POUT                               2.24 ns and 3 um 4.5 ns at ss, 125 C)
X        1.0/0.45 and 2.0/0.40     the same drive as ts33_inv_1
=======  ========================  ===================================================================

On the schematic the lowest converting VDDL at ss, -40 C, 3.6 V is 0.768 V, 0.18 V below the 0.95 V it
is sized for. Near that limit it is the 20 ns window that fails: at tt, 25 C and 0.672 V the delays are
13.8 ns rising and 17.4 ns falling.

Low-clamp isolation cell, ts33_isolo_1
--------------------------------------

Our own circuit, built on the cross-coupled core of ts33_lsup_cc_1. It shifts A up as that cell does
while ISO is low, and holds X low while ISO is high, also when VDDL is off and A floats. ISO is a
VDDH-domain input, because it must stay valid while VDDL is off.

An HV NMOS NISO, gated by ISO, pulls OUT low in parallel with NAB, which forces the latch into its
A-low state. A second HV NMOS NISOB, gated by ISOB from an HV inverter on ISO, sits in series below NA,
so that A cannot fight NISO while ISO is high. The clamp gate is an HV NOR2 of OUTB and ISO, so
X = !(OUTB | ISO) = A & !ISO. While ISO is high both NOR PMOS are off and two NMOS hold X low, whatever
the latch does. A and AB only reach gates, and no HV PMOS sits on VDDL, so there is no path from VDDH
into the dead VDDL domain.

=============  ========================  ===============================================================
device         size (W/L um)             reason
=============  ========================  ===============================================================
ABN, ABP       LV 0.40/0.13, 0.70/0.13   as in ts33_lsup_cc_1
NA, NAB        5.6/0.45 in 2 fingers     as in ts33_lsup_cc_1
NISOB          5.6/0.45 in 2 fingers     below NA, where it costs nothing: at ss, 125 C X falls 3.35 ns
                                         after A, as with NA alone, where between OUTB and NA it took
                                         6.23 ns because OUTB had to charge MID through it
NISO           0.5/0.45                  its gate sees all of VDDH against a 0.30/2.0 load
POUTB, POUT    0.30/2.0                  as in ts33_lsup_cc_1
ISOBN, ISOBP   0.5/0.45, 1.0/0.40        ISO to X falling takes at most 0.76 ns
NOR            NMOS 1.0/0.45 each,       OUTB's PMOS next to X, because OUTB is the later input
               PMOS 2.0/0.40 each
=============  ========================  ===============================================================

On the schematic it converts at VDDL 0.95 V at all 36 points of tt, ss, sf and ff by -40, 25 and 125 C
by 3.0, 3.3 and 3.6 V, with 3.35 ns for the slowest A edge. Its lowest converting VDDL at ss, -40 C,
3.6 V is 0.768 V. While ISO is high and VDDL ramps to 0 V, X stays below 0.4 mV and the VDDH current
below 2.2 nA at tt, ss and ff 125 C, with A held low, held high with VDDL, or floating through 1 Gohm.

