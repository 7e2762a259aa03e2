"""Layout generators drawn with klayout.db."""
