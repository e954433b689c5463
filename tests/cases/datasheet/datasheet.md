# test datasheet

<!-- performance table: written by python3 -m olatap.datasheet -->
old table
<!-- end of performance table -->

tail text
