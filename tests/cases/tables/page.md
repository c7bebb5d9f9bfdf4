# Test page

Text before the tables stays as it is.

<!-- table:performance begin -->
stale table that the script replaces
<!-- table:performance end -->

Text between the tables stays as it is.

<!-- table:design begin -->
<!-- table:design end -->

<!-- table:noise begin -->
<!-- table:noise end -->

Text after the tables stays as it is.

<!-- table:characteristics begin -->
<!-- table:characteristics end -->
