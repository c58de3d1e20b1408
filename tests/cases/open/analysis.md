# An analysis for tests/test_open.tcl's release cases

<a id="case_out_of_reach"></a>
The case lines of tests/test_open.tcl point here: a release may let a line stand only with an
analysis that exists (this anchor) and three recorded attempts.
