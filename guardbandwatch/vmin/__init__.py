"""The Vmin stage: the gate-pair butterfly SNM of every cell against supply, two ways (stage: the
deck and the search; snm: the squares on a VTC), and Vmin, the lowest supply where it stays positive
("Ultra-low Voltage Digital Circuits and Extreme Temperature Electronics Design", sections 2.1.2 and
2.3); its gates (checks), the FO4 delay against supply (fo4), reports (report) and an independent
noise-source deck (independent)."""
