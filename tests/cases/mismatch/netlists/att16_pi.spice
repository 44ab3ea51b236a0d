* att16_pi extracted
