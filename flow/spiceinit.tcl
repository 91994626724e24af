# The .spiceinit of an ngspice run folder: the kit's init file plus `set num_threads=1`.
# ngspice evaluates devices with OpenMP on as many threads as the CPUs it may use and ignores
# OMP_NUM_THREADS; under make -j on 2 cores two sessions then run four spinning threads and each
# ran about 30 times slower (a 27 s characterization session took 880 s). make -j is our
# parallelism, so every session runs on one thread. The results do not depend on it.
proc write_spiceinit {src dir} {
    set f [open $src r]; set text [read $f]; close $f
    set f [open [file join $dir .spiceinit] w]
    puts -nonewline $f "[string trimright $text \n]\n* one thread per session: make -j runs sessions side by side\nset num_threads=1\n"
    close $f
}
