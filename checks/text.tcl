# Text helpers of the own checks

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# Split a TOML text into its [[...]] tables
proc tables {text} {
    lrange [split [string map {"\[\[" \x01} $text] \x01] 1 end
}
