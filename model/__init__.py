"""Phase-domain model of the fractional-N bang-bang PLL."""
