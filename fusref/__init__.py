"""Reference-path sizing and array compilation for a 10-bit SAR ADC on SKY130."""
