"""Model of Balcor's programming error and noise."""
