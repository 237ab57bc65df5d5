* ==============================================================================
* corner.lib   Corner library of the model reader tests
* ==============================================================================

* hbt_typ takes the plain card, hbt_scaled a card whose NF follows its
* section's parameter, and the others one fault each.

.LIB hbt_typ
.param vbic_is = 1.0
.include plain.lib
.ENDL hbt_typ

.LIB hbt_scaled
.param vbic_nf = 1.02
.include scaled.lib
.ENDL hbt_scaled

.LIB hbt_unset
.param vbic_is = 1.0
.include scaled.lib
.ENDL hbt_unset

.LIB hbt_no_nf
.include no_nf.lib
.ENDL hbt_no_nf

.LIB hbt_no_tnf
.include no_tnf.lib
.ENDL hbt_no_tnf

.LIB hbt_garbled
.include garbled.lib
.ENDL hbt_garbled

.LIB hbt_absent
.include absent.lib
.ENDL hbt_absent

.LIB hbt_other
.include other.lib
.ENDL hbt_other

.LIB hbt_twice
.include plain.lib
.include plain.lib
.ENDL hbt_twice

.LIB hbt_open
.include plain.lib
