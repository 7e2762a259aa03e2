"""toksar, a multi-port register-file column on sky130."""
