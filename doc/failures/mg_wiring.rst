Cdd of the first drawn core
===========================

The first layout of fb_core gave an extracted Cdd of 30.6 fF at tt, where
the schematic gave 17.2 fF, so pole-zero cancellation would have needed a
23 pF output capacitor, over the 20 pF limit on the capacitance at VREF.
Removing single wiring capacitors from the extracted netlist showed where it
came from: MG to VREF (0.87 fF) cost 7.9 fF of Cdd and MG to VSS (0.48 fF)
cost 3.8 fF, because the mirror copies any current into MG eight times into
VREF. MG to VDDA (7.4 fF) cost nothing, since MG follows VDDA.

The mirror was redrawn with the gates contacted on one side of the row and
the drains leaving on the other, MG running in a slot of a VDDA plate and
between VDDA lines, VREF rising straight from the drains to the capacitor
strap, and single contacts in the PCells. MG to VREF is now 0.13 fF, MG to
VSS 0.08 fF and VREF to VDDA 0.58 fF, and Cdd is 20.4 fF, so CC is eleven
30 um units (cc_sizing at tt on the extracted core). MG to VDDA rose to
17 fF, which costs no rejection.

Traps of Magic's extraction met on the way:

- About a fifth to a third of every edge's fringe goes to the substrate, even
  deep inside a well and under a plate; only a VDDA neighbour in the same
  plane takes it.
- A poly edge's fringe to Metal1 above is not screened by nearby poly. VSS
  Metal1 1.2 um from the gates cost 0.15 fF MG to VSS; it now stays more than
  8 um away.
- Same-layer coupling falls off only as 1/distance out to 8 um, so long VREF
  runs are kept away from the well and MG.
- Metal2 via pads must be at least 0.144 um2 (Mn.d), and pads that large
  beside a gate add MG to VREF coupling, so the drains rise in 0.2 um Metal2
  without a pad.

Other layout faults met in the first cut: ``load`` picked up a stale
fb_core.mag from an earlier run and drew over it (Magic now runs in a fresh
folder); the HV tap ring's ThickGateOx strips were 0.02 um too narrow for
TGO.f (a MASKHINTS_THKOX property over the well, set under ``units
microns``, mends it); one EXTBlock per rppd strip left gaps that fail EXTB.b
(one block spans the row).
