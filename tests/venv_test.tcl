# Python environment tests

set venvFolder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] venv_test_[pid]]
file delete -force $venvFolder

# Copy the Makefile and a requirements file into a fresh folder
# An empty text leaves the requirements file out.
proc venvCopy {name requirements} {
    set folder [file join $::venvFolder $name]
    file mkdir $folder
    file copy [file join $testing::root Makefile] $folder
    if {$requirements ne ""} {
        set channel [open [file join $folder requirements.txt] w]
        puts -nonewline $channel $requirements
        close $channel
    }
    return $folder
}

# Point pip at a closed port on this machine, with no configuration, cache or retries
set unreachable [dict create PIP_INDEX_URL http://127.0.0.1:9/simple PIP_CONFIG_FILE /dev/null \
    PIP_NO_CACHE_DIR 1 PIP_RETRIES 0 PIP_DEFAULT_TIMEOUT 5]

# Judge a venv run that must stop in its own rule
proc venvRefused {folder status output pattern} {
    if {$status <= 0} {
        return "exit status $status, expected a failure:\n$output"
    }
    if {![regexp -line -- $pattern $output]} {
        return "output does not match '$pattern':\n$output"
    }
    if {[string match *Traceback* $output]} {
        return "output holds a Python traceback:\n$output"
    }
    if {[file exists [file join $folder build venv]]} {
        return "left behind: build/venv"
    }
    return ""
}

set requirements [testing::slurp [file join $testing::root requirements.txt]]
if {[auto_execok make] eq "" || [auto_execok python3] eq ""} {
    foreach name {unreachable_registry_fails garbled_requirements_fails missing_requirements_fails
            stale_environment_is_remade current_environment_is_kept} {
        testing::record venv:$name "make or python3 is not on the PATH"
    }
} else {
    # Install from a registry that cannot be reached, with good and garbled requirements
    foreach {name text} [list unreachable_registry_fails $requirements \
            garbled_requirements_fails "numpy==2.4.6 scipy\n"] {
        set folder [venvCopy $name $text]
        puts "venv_test: make venv for $name"
        flush stdout
        lassign [testing::make $folder $unreachable venv] status output
        testing::record venv:$name [venvRefused $folder $status $output \
            {^venv: cannot install the packages of requirements\.txt}]
    }

    # Install without a requirements file
    set folder [venvCopy missing ""]
    puts "venv_test: make venv without a requirements file"
    flush stdout
    lassign [testing::make $folder {} venv] status output
    testing::record venv:missing_requirements_fails [venvRefused $folder $status $output \
        {No rule to make target 'requirements\.txt'}]

    # Ask make whether an environment older than the requirements is remade
    set folder [venvCopy stale $requirements]
    file mkdir [file join $folder build venv]
    set stamp [file join $folder build venv installed]
    close [open $stamp w]
    set now [clock seconds]
    file mtime $stamp [expr {$now - 60}]
    file mtime [file join $folder requirements.txt] $now
    lassign [testing::make $folder {} -q venv] status output
    testing::record venv:stale_environment_is_remade \
        [expr {$status == 1 ? "" : "make -q venv gave $status, expected 1 (out of date):\n$output"}]

    # Ask again with the environment newer than the requirements
    file mtime $stamp [expr {$now + 60}]
    lassign [testing::make $folder {} -q venv] status output
    testing::record venv:current_environment_is_kept \
        [expr {$status == 0 ? "" : "make -q venv gave $status, expected 0 (up to date):\n$output"}]
}

file delete -force $venvFolder
