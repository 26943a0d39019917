"""Behavioural blocks for the closed-loop decks."""
