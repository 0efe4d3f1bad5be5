* apply the TRIM code in trim_code
* The code moves through its parameter and a reset, so that the pins and
* the slice guesses in nodeset.inc follow it.
alterparam code = $&trim_code
reset
