"""Command benches: each writes its decks, runs ngspice and prints figures as name = value."""
