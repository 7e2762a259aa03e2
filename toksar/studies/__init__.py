"""Studies of the register-file cell."""
