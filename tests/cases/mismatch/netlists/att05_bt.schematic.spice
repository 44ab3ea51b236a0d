* att05_bt schematic
