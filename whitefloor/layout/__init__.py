"""Layout generators for the chopper ICFIA on SKY130."""
