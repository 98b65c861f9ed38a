"""Phase-domain model and measurement code of the scud-lock PLL."""
