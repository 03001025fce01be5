* ============================================================================
* ip/piaq_refcap.sp    Reset-level decoupling at the column foot
* ============================================================================

* The column's 288 reset switches couple their gate edge and channel charge
* into VRST. Through the reference's 1 kOhm that lifted VRST by 0.39 V at
* sleep entry, and the isolated integration drains kept the kick.
.subckt piaq_refcap VRST VSS

XC1   VRST  VSS  cap_cmim w=57.7u l=57.7u                                                             $ 5 pF
XC2   VRST  VSS  cap_cmim w=57.7u l=57.7u
XC3   VRST  VSS  cap_cmim w=57.7u l=57.7u
XC4   VRST  VSS  cap_cmim w=57.7u l=57.7u

.ends piaq_refcap
