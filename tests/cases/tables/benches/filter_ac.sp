* stand-in for the filter_ac deck of a table test
.end
