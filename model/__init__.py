"""saulna's core model and its bench."""
