* Stand-in for the kit's models_bjt.spice in the tests of toksar.spice.model_lines
