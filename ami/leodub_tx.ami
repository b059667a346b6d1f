(leodub_tx
    (Description "Leodub 10 Gb/s transmitter, five-tap FFE one UI apart plus each tap's own delay, codes as the tap registers hold them")

    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0")
            (Description "IBIS-AMI version of this parameter file"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_Init filters the impulse response in place"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_GetWave filters a waveform with history kept across calls"))
        (Ignore_Bits (Usage Info) (Type Integer) (Value 5)
            (Description "the filter history spans four bits and the taps' delays"))
    )

    (Model_Specific
        (pre (Usage In) (Type Integer) (Range 0 -15 15)
            (Description "pre-cursor tap code, signed; full code is 0.4 of the full-code main tap"))
        (main (Usage In) (Type Integer) (Range 15 0 15)
            (Description "main tap code; full code is 11 mA"))
        (post1 (Usage In) (Type Integer) (Range 0 -15 15)
            (Description "first post-cursor tap code, signed; full code is 0.6 of the full-code main tap"))
        (post2 (Usage In) (Type Integer) (Range 0 -15 15)
            (Description "second post-cursor tap code, signed; full code is 0.6 of the full-code main tap"))
        (post3 (Usage In) (Type Integer) (Range 0 -15 15)
            (Description "third post-cursor tap code, signed; full code is 0.4 of the full-code main tap"))
        (pre_delay (Usage In) (Type Float) (Range 0.0 0.0 100.0)
            (Description "delay of the pre-cursor tap after its slot in ps, by linear interpolation between samples"))
        (main_delay (Usage In) (Type Float) (Range 0.0 0.0 100.0)
            (Description "delay of the main tap after its slot in ps, by linear interpolation between samples"))
        (post1_delay (Usage In) (Type Float) (Range 0.0 0.0 100.0)
            (Description "delay of the first post-cursor tap after its slot in ps, by linear interpolation between samples"))
        (post2_delay (Usage In) (Type Float) (Range 0.0 0.0 100.0)
            (Description "delay of the second post-cursor tap after its slot in ps, by linear interpolation between samples"))
        (post3_delay (Usage In) (Type Float) (Range 0.0 0.0 100.0)
            (Description "delay of the third post-cursor tap after its slot in ps, by linear interpolation between samples"))
    )
)
