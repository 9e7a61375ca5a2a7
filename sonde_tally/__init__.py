"""sonde-tally measurement and bench support."""
