* ss
