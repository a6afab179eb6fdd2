# Title

<!-- results begin -->
old table
<!-- results end -->

<!-- cpu begin -->
old cpu
<!-- cpu end -->
Tail text.
