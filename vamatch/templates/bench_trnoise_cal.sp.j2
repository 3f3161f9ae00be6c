* trnoise conventions: a white source (NA {{ na }} V every {{ nt }} s) and a 1/f^{{ alpha }} source (NAMP {{ namp }} V, same
* NT), each on a resistor, {{ tstop }} s; their PSDs are measured from the raw (benches/trnoise.calibrate).
Vw w 0 dc 0 trnoise({{ na }} {{ nt }} 0 0)
Rw w 0 1k
Vf f 0 dc 0 trnoise(0 {{ nt }} {{ alpha }} {{ namp }})
Rf f 0 1k
.control
save v(w) v(f)
tran {{ nt }} {{ tstop }} 0 {{ nt }}
write cal.raw v(w) v(f)
.endc
.end
