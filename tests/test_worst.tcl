proc worst {file args} {
    global cases
    return [meas worst --file [file join $cases $file] {*}$args]
}

set result [worst worst_four.txt --match recovery_*_ns --count 4 --name recovery_ns]
check_names worst.four.output $result {recovery_ns}
check_figure worst.four.value $result recovery_ns 65.018 1e-9
check_figure worst.one [worst worst_four.txt --match recovery_b_ns --count 1 --name b_ns] b_ns 58.18 1e-9

check_fails worst.too_few [worst worst_four.txt --match recovery_*_ns --count 5 --name recovery_ns] {4 figures match}
check_fails worst.none [worst worst_four.txt --match kick_*_ns --count 2 --name kick_ns] {0 figures match}
check_fails worst.garbled [worst worst_garbled.txt --match recovery_*_ns --count 2 --name recovery_ns] {line 2: .*not 'name = number'}
check_fails worst.missing_file [worst worst_nothing.txt --match recovery_*_ns --count 1 --name recovery_ns] {no figures}
check_fails worst.bad_count [worst worst_four.txt --match recovery_*_ns --count 0 --name recovery_ns] {whole number}
check_fails worst.missing_option [worst worst_four.txt --match recovery_*_ns --count 4] {--name is required}
