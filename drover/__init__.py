"""drover-sizer: sizing tool and capacitor-array compiler for a 10-bit SAR ADC core on SKY130."""

__version__ = "0.1.0"
