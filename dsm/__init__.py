# Delta-sigma modulator measurement package
