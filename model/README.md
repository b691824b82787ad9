# Reference model

The Python reference model of the digital side (modulator, splitter, thermometer decoders and scramblers) and the study script belong here. Neither is written yet; both stand in `signoff/pending`.
