* The tap's load, included by low47_inc.sp.
Ctap tap 0 1f
