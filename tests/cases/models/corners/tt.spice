* Stand-in for the kit's tt.spice in the tests of toksar.spice.model_lines
