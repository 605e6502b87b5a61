Buffer sink headroom
====================

The figures below come from the design runs of the buffer (the buffer driven by two sine
sources into the divider load, schematic, at the named corner).

Failure
-------

The first buffer had 20 um followers with their bulk on VSS. At ss_cold the sink's drain fell
0.06 V below its saturation voltage at the bottom of the output swing, because the follower's
VGS of 0.73 V with body effect left too little room above a sink saturation voltage of 0.25 to
0.33 V.

Fix
---

The followers are 40 um wide and sit in their own isolated p-well (the kit's isolbox), with
their bulk on their own source. That removes the body effect and halves the follower's input
capacitance on the tank (22 fF a side). The remaining margin at the bottom of the swing depends
on the sink's saturation voltage, which the tail's mirror unit sets.
