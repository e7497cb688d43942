"""Figures of the Ardvane benches, read from the files that the decks write."""
