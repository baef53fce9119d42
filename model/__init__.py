"""horizonclock's real-number model: its characterisation (characterise), linear loop (loopcalc) and runner (runmodel)."""
