# Not YAML (an unclosed flow mapping): refused.
kit: ihp-sg13g2
row: {height: 3.78, site: 0.48, bit_pitch_sites: 10
rails: [Metal1, 0.44
