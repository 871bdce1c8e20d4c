"""Design scripts of the Yarrin delta-sigma modulator."""
