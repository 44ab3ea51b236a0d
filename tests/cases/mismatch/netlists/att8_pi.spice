* att8_pi extracted
