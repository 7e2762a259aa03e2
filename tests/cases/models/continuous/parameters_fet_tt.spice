* Stand-in for the kit's parameters_fet_tt.spice in the tests of toksar.spice.model_lines
