* Stand-in for the kit's models_fet.spice in the tests of toksar.spice.model_lines
