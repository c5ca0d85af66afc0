* =============================================================================
* source_plain.sp   The benches' own input source, unchanged
* =============================================================================
