# Title

Text before.

<!-- begin generated results -->
old table
<!-- end generated results -->

Text after.
