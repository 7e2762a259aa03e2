* Broken model library for the tests of toksar.spice.model_lines

* An include with a misspelt statement (typo)
.lib typo
.param MC_MM_SWITCH=0
.inclde continuous/models_fet.spice
.endl typo

* An include without a file (bare)
.lib bare
.param MC_MM_SWITCH=0
.include
.include continuous/models_fet.spice
.endl bare

* An unclosed quote (quote)
.lib quote
.include "continuous/models_fet.spice
.endl quote

* A continuation after an include (continued)
.lib continued
.include continuous/models_fet.spice
+ continuous/models_global.spice
.endl continued

* Ends with the name of another section (misnamed)
.lib misnamed
.include continuous/models_fet.spice
.endl typo

* The next section opens before this one ends (cut)
.lib cut
.param MC_MM_SWITCH=0
.include continuous/models_fet.spice

.lib after
.include continuous/models_fet.spice
.endl after

* Runs to the end of the file (tail)
.lib tail
.param MC_MM_SWITCH=0
.include continuous/models_fet.spice
