* Small model library in the layout of the kit's sky130.lib.spice, for the tests of toksar.spice.model_lines

* Typical corner (tt)
.lib tt
.param MC_MM_SWITCH=0
.param corner_factor=1

.include continuous/parameters_fet_tt.spice
.include "continuous/parameters_res_nom.spice"

* Include the model files
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include continuous/models_bjt.spice

* Legacy discrete models
.include corners/tt.spice
.endl tt

* Typical corner with mismatch (tt_mm)
.lib tt_mm
.param MC_MM_SWITCH=1
+ mismatch_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl tt_mm

* A parameter file that the kit lacks (lost)
.lib lost
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_lost.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl lost

* A discrete model file that the kit lacks (lost_legacy)
.lib lost_legacy
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include corners/lost.spice
.endl lost_legacy

* No continuous FET models (discrete)
.lib discrete
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/models_global.spice
.include corners/tt.spice
.endl discrete
