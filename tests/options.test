proc nearMatch {expected actual} {
    expr {[string is double -strict $actual]
        && abs($actual - $expected) <= 1e-12 * abs($expected)}
}
tcltest::customMatch near nearMatch

# spice suffixes
foreach {text value} {
    1p    1e-12
    0.69  0.69
    100e3 1e5
    4k    4e3
    1meg  1e6
    1MEG  1e6
    2.5u  2.5e-6
    10f   1e-14
    -1m   -1e-3
    1M    1e-3
} {
    test number-$text "aqu::number reads $text" \
        -body [list aqu::number $text] -match near -result $value
}

test number-milli-mega "m is milli and meg is mega" -body {
    expr {[aqu::number 1meg] / [aqu::number 1m]}
} -match near -result 1e9

foreach text {4x 1..2 abc {}} {
    test number-garbled-'$text' "aqu::number refuses '$text'" \
        -body [list aqu::number $text] -returnCodes error -result "not a number"
}

# expr would read a leading zero as octal
test number-leading-zero "a leading zero is still decimal" -body {
    expr {[aqu::number 010] == 10 && [aqu::number 08] == 8}
} -result 1

test options-integer-leading-zero "an integer option with a leading zero is decimal" \
    -body {
    dict get [aqu::options aqu::mimarray {{-rows integer 4}} {-rows 010}] -rows
} -result 10

# unknown, missing and garbled values through both primitives
foreach {name call pattern} {
    tgate-unknown         {aqu::tgate -size 4}        {*unknown option -size*}
    tgate-missing-last    {aqu::tgate -wp 12 -wn}     {*option -wn: needs a value}
    tgate-missing-before  {aqu::tgate -wn -wp 12}     {*option -wn: needs a value}
    tgate-missing-name    {aqu::tgate -name -wn 4}    {*option -name:*}
    tgate-number-4x       {aqu::tgate -wn 4x}         {*option -wn:*}
    tgate-number-1..2     {aqu::tgate -wn 1..2}       {*option -wn:*}
    tgate-number-abc      {aqu::tgate -l abc}         {*option -l:*}
    tgate-number-empty    {aqu::tgate -wp {}}         {*option -wp:*}
    mimarray-unknown      {aqu::mimarray -size 4}     {*unknown option -size*}
    mimarray-missing-last {aqu::mimarray -cols 2 -rows} {*option -rows: needs a value}
    mimarray-missing-before {aqu::mimarray -unit -rows 2} {*option -unit: needs a value}
    mimarray-number-4x    {aqu::mimarray -unit 4x}    {*option -unit:*}
    mimarray-number-1..2  {aqu::mimarray -unit 1..2}  {*option -unit:*}
    mimarray-number-abc   {aqu::mimarray -unit abc}   {*option -unit:*}
    mimarray-number-empty {aqu::mimarray -unit {}}    {*option -unit:*}
    mimarray-integer-4x   {aqu::mimarray -rows 4x}    {*option -rows:*}
} {
    test options-$name "refused: $call" \
        -body [list refusal $call] -match glob -result $pattern
}

test options-errorcode "an option error carries the option in its code" -body {
    catch {aqu::tgate -wn 4x} message options
    dict get $options -errorcode
} -result {AQU OPTION -wn}

test options-empty-default "a number with an empty default is left unset" -body {
    aqu::options aqu::tgate {{-lp number {}} {-l number 0.15}} {-l 0.2}
} -result {-lp {} -l 0.2}

test options-empty-default-given "a number with an empty default is still checked when given" -body {
    catch {aqu::options aqu::tgate {{-lp number {}}} {-lp 0.3x}} message
    set message
} -result {aqu::tgate: option -lp: '0.3x' is not a number}
