"""Flash ADC blocks (issue 12/13): leaf cells and their benches."""
