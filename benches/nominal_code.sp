* ============================================================================
* nominal_code.sp  --  nominal trim code of the typical corner
* ============================================================================
* The one definition of the nominal code. The benches that run the macro
* untrimmed include this file.

.param code = 58
