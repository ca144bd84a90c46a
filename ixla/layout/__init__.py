"""Layout generators (KLayout cells) for Ixla."""
