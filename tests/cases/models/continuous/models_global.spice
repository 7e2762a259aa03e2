* Stand-in for the kit's models_global.spice in the tests of toksar.spice.model_lines
