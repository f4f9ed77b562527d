"""cumulative-charge-pll: loop model, measurements and bench support."""
