* Stand-in for the kit's parameters_res_nom.spice in the tests of toksar.spice.model_lines
