<!-- characteristics: begin -->
<!-- characteristics: end -->
